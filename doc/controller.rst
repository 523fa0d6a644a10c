.. ---------------------------------------------------------------------------
.. controller.rst    Datasheet section of the DLL controller
.. ---------------------------------------------------------------------------

Gemlin controller
=================

1. Design
---------

gemlin_ctrl is synthesisable SystemVerilog (rtl/, one module a file). It
divides ref_clk by four in its own prescaler and runs the start-up sequencer,
the band search, the tap guard and the lock detector on that clock (ref/4).
The register port runs on the host clock hclk. Every signal between the two
clocks passes a two-flop synchroniser. Register levels are quasi-static and
cross bit by bit, so counts and the override band should be written while the
sequencer is idle, held in reset or about to be restarted. Status returns the
same way, so its band and state fields can mix old and new bits for one hclk
cycle while they change. Restart crosses as a toggle, and loss of lock returns
as a toggle, so neither can be lost. The analog samples and flags (s1 to s4, near, win_hi,
win_lo) also cross bit by bit. They change together once a reference cycle,
so a mixed pattern can reach the sequencer for one cycle, which the 8-sample
votes and the loss runs absorb. make cdc checks the crossings in the
RTL and fails on any signal that passes between hclk and the ref_clk family,
or enters from the analog side, other than through a two-flop synchroniser,
and on any asynchronous reset that is not released by a synchroniser of its
own domain.

After reset the sequencer raises en with preset high and start low (bias
start) for bias_count cycles, which holds Vdiff at 0. It then searches band[4:0]
at Vdiff = 0, most significant bit first from band 16. Each step waits 8
cycles for the line and the synchronisers, then votes over 8 samples of
s1 to s4. A trial bit is kept when at least 5 of the 8 samples read a line
shorter than the period, and cleared otherwise, so the search ends at the
highest band whose line is shorter than T. A tie reads as too slow.

The guard is then applied to the chosen band at Vdiff = 0 (4 cycles of wait,
8 votes, 5 to pass). A band whose pattern is outside 0.67T to 1.33T raises
cal_fail instead of releasing the loop. Otherwise start goes high for
start_count cycles so that the preset network reaches the start level, a
quarter period short of the band centre, and preset then falls. The analog top
releases the pumps at once and the phase detector's reset on the next falling
edge of the receiver's second output. With band_override set, the search is
skipped and band_value goes through the same guard, start and release.

After settle_count cycles the lock detector counts cycles in which win_hi and
win_lo are low, the guard pattern holds and near is high. near comes from
tap_sampler and is high while tap4's edge lies within about 25 ps of the
reference's sampling edge, so the count waits for the phase and not only for
the line's length. locked is asserted after lock_count such cycles in a row,
and any cycle that does not qualify clears the count. Once locked, a window
flag or a guard failure held for 4 cycles is a loss of lock, and so is near
low held for loss_count cycles (reset 32). near alone gets the longer run
because a supply step moves tap4 out of the near window without any fault of
the loop: the line's delay follows vdd by up to 3.9 ps/mV (line bench,
supply_sensitivity, CI run at commit 17c859a), so a 20 mV step puts tap4 up
to 78 ps late, and the loop takes several of its time constants (18 to 23
reference cycles at ss_125C_1v14) to bring it back. 32 logic cycles are 128
reference cycles, about six of those time constants. A loss clears locked,
sets the sticky lost bit and, with auto_research set, starts again from bias
start, or else returns to the lock count with the loop still running.

The latencies are exact. With SYNC = 2 synchroniser flops, locked rises on
the ref/4 edge SYNC edges after the edge that captures the last of lock_count
qualifying samples in a row, so lock_count + 1 edges after the edge that
captures the first of them. It falls SYNC edges after the edge that captures
the last sample of a loss run: 4 + 1 edges after the first sample of a run of
window flags or guard failures, loss_count + 1 edges after the first sample of
a run of near low. No lock within timeout_count cycles of
the release raises cal_fail, or starts again with auto_research set. A
reference outside every band ends the search at band 0 with win_lo held, or
at band 31 with win_hi held, or fails the guard. Each raises cal_fail, and
lock is then never asserted until a restart, a disable or a reset.

ref_ok low resets the ref/4 domain at once through a reset synchroniser that
releases on ref_clk, which clears locked and drops en. The host side sets lost
on a falling ref_ok even while the reference, and the ref/4 clock with it, is
stopped. A gap too short for hclk to see is reported by the ref/4 domain on its
first cycle after the reset, when lock had been held before it. When the
reference returns, the sequencer starts again from bias start.

hrst_n is asserted at once and released through a two-flop reset
synchroniser on hclk, so a register write must wait two hclk cycles after its
release. rst_n and hrst_n should be asserted together at power-up. The toggles that
cross between the domains are cleared on one side only by a one-sided reset, so
rst_n alone can set lost and hrst_n alone can restart the sequencer (and
returns every register to its reset value).

2. Pins
-------

The controller has the following pins.

============  =====  =====  ==========================================================
Pin           Dir    Width  Description
============  =====  =====  ==========================================================
ref_clk       in     1      reference clock from the analog receiver, divided by 4 inside
rst_n         in     1      asynchronous reset of the ref/4 domain, active low
ref_ok        in     1      reference present (ref_detect); low resets the ref/4 domain
s             in     4      tap samples, s[0] = s1 to s[3] = s4, line-node levels
win_hi        in     1      Vdiff above 90 % of its window
win_lo        in     1      Vdiff below -90 % of its window
near          in     1      tap4 within the near window of the sampling edge (tap_sampler)
en            out    1      bias and reference enable of the analog top
preset        out    1      pumps off, detector in reset, Vctrl+- held
start         out    1      with preset high, selects the start level (high) or Vdiff = 0
band          out    5      band code, 0 is the fastest band
locked        out    1      lock flag
hclk          in     1      host clock of the register port
hrst_n        in     1      host reset, active low, released through a synchroniser on hclk
addr          in     4      register address
wdata         in     16     write data
wr            in     1      write strobe, one hclk cycle
rdata         out    16     read data of addr, combinational
============  =====  =====  ==========================================================

3. Registers
------------

The registers are listed below. Counts are in ref/4 cycles, and the reset
values give the normal start-up. Unused bits and addresses read 0.

====  =============  =========================================================================
Addr  Name           Bits
====  =============  =========================================================================
0     control        [0] enable (reset 1), [1] restart (write 1, reads 0), [2] auto_research
                     (reset 0), [3] band_override (reset 0), [4] clear_lost (write 1, reads 0)
1     band_value     [4:0] override band (reset 0)
2     bias_count     [7:0] bias-start cycles (reset 16)
3     settle_count   [7:0] settling cycles after release (reset 20)
4     lock_count     [7:0] clear cycles before lock (reset 32)
5     timeout_count  [9:0] cycles after release before cal_fail or a new start (reset 256)
6     status         read only: [0] locked, [1] lost (sticky), [2] cal_fail, [7:3] band,
                     [11:8] state, [12] near
7     start_count    [7:0] cycles with start high before preset falls (reset 4)
8     loss_count     [7:0] cycles of near low in a row that end lock (reset 32; 0 acts as 1)
====  =============  =========================================================================

4. Sequencer states
-------------------

The state field of the status register holds the codes below. The outputs
are registered and change together on the ref/4 edge that enters a state.

====  =======  ==  ======  =====  =========================================================
Code  State    en  preset  start  Leaves
====  =======  ==  ======  =====  =========================================================
0     IDLE     0   1       0      when enabled, three cycles after reset at the earliest
1     BIAS     1   1       0      after bias_count cycles, to SEARCH or (override) GUARD
2     SEARCH   1   1       0      after five steps of 16 cycles
3     GUARD    1   1       0      after 12 cycles, to START or FAIL
4     START    1   1       1      after start_count cycles
5     SETTLE   1   0       1      after settle_count cycles
6     ACQUIRE  1   0       1      after lock_count clear cycles, a timeout or 4 cycles at a band end
7     LOCKED   1   0       1      after 4 cycles of a window flag or guard failure, or
                                  loss_count cycles of near low
8     FAIL     1   1       0      on restart
====  =======  ==  ======  =====  =========================================================

A write of enable = 0 sends every state to IDLE, and a restart sends every
state but IDLE to BIAS.

5. Sample patterns
------------------

The samples are line-node levels taken at the reference's sampling edge, s1
first. The table gives each pattern at Vdiff = 0 for a line of delay D and
period T, and how the search and the guard read it.

================  ===========  ===========  =======
Line              s1 s2 s3 s4  Search       Guard
================  ===========  ===========  =======
D < T/2           0 0 0 0      too slow     fail
T/2 to 2T/3       0 0 0 1      too fast     fail
2T/3 to T         0 0 1 1      too fast     pass
T to 4T/3         0 1 1 0      too slow     pass
4T/3 to 1.5T      0 1 0 0      too slow     fail
1.5T to 2T        0 1 0 1      too slow     fail
2T to 4T          1 x x x      too slow     fail
edges lost        static       too slow     fail
================  ===========  ===========  =======

Only 0001 and 0011 read as too fast. Nodes that have lost their edges hold
static levels, and all-low nodes read 0000 exactly as a line shorter than T/2
does, so 0000 is taken as too slow. A line shorter than T/2 is never a trial
of a search whose reference lies within the bands. With the planned bands (a
step of 10 % of band 0) every trial below the target band has at least 0.63
of its delay, and the target lies within 10 % of T. A reference below every
band can therefore end the search at band 0 rather than band 31, and the
guard then raises cal_fail. The guard uses s1 and s3 only, because at lock and
at 2T the edges of nodes 2 and 4 fall on the sampling instants.

6. Lock time
------------

Lock time from the release of rst_n adds up as below at the default counts,
when the loop has brought tap4 into the near window within settle_count. It is
168 ref/4 cycles, 1.68 us at 400 MHz, against the specification's 2 us. A
slower loop holds the lock count back until near is high, so the lock time is
the first cycle after which locked stays high, with the phase error checked
there. With the RTL around the model and the corner parameter sets of
tests/cases (make model-cases at commit cb9f602), the logic bench in the CI
run at commit fd49ae3 measured 1.682 us to 1.712 us at 400 MHz, 1.346 us to
1.370 us at 500 MHz and 1.202 us at 560 MHz, the same as at commit d51363f
with the sets before, and a phase error at lock within 3.2 ps in the cold
starts (8.1 ps with ten times the loop capacitance).

================================================  ======
Step                                              Cycles
================================================  ======
reset synchroniser, prescaler, synchroniser fill  4
bias start                                        16
search, five steps                                80
guard                                             12
start level                                       4
settling                                          20
lock count                                        32
================================================  ======

The transistor loop run sets band_override and short counts (bias 8, start 5,
settle 8, lock 8). The logic bench runs the same sequence and checks that
locked rises before that run's lock window, 216 reference cycles after rst_n.

7. Verification
---------------

The logic bench (`python3 -m gemlin.logic`, bench logic of the sign-off
configuration) runs two tests in Icarus. The reset test (benches/logic/
reset_test.sv) drives the controller through every state around a simple line
stand-in, with a reference that stops, a one-sided reset of each side and
register writes, and counts every unknown output bit on every ref_clk and hclk
edge after the first reset (reset_unknowns). A step whose state is never
reached, or fewer than the nine states covered, counts as a failure of the
bench, and the run goes on, so that both rows stay measured. The cocotb bench (benches/logic/ctrl_bench.py) closes
the controller around the phase-domain model, one model step a reference
cycle, and counts failed checks (failures). It takes the corner parameter
sets from tests/cases/, and uses the plan's design values until those exist.

Every case adds 3 ps rms of seeded timing noise to the delay that the sampler
sees: the largest jitter estimate at tap4, 2.48 ps at ss_125C_1v14 (Gemlin loop
model, section 5, model bench at commit d0847a0), rounded up for the sampler's
aperture, which has not been measured. The bench checks every search step and
guard against a majority of 5 of the 8 samples it drove into the vote window.
At each corner a trial band's line at the period and an override band's line
at 4T/3 split the votes, and together they must show a 4:4 and a 5:3 vote
(split_votes counts all split votes). Scripted samples, periodic so that any
eight ref/4 cycles hold exactly 4 or 5 of one pattern, check the first search
bit and the guard at the threshold. A reference outside every band, with
auto_research off and on, must raise cal_fail within 42 cycles of the end of
the search (guard, start level, settling, 4 cycles at the band end and the
flag's synchroniser). After a loss of lock with auto_research set the new
search must start within 22 cycles of locked falling (the loss run, bias start
and a synchroniser). Every lock is checked for a phase error within 40 ps at
the cycle from which locked stays high, and a case with ten times the loop
capacitance checks that locked waits for the phase.

Scripted cases drive near, the window flags and the samples edge by edge from
the sixth ref/4 cycle in ACQUIRE, and check the ref/4 edge of every change of
locked against the latencies of section 1: lock at the default lock count and
at a written one, a near drop and a window flag in the middle of the lock
count (the count starts again), drops one sample short of each loss run after
lock (lock holds and lost stays clear), and a loss from each of win_hi, win_lo,
a failed guard and near low alone (at the default loss_count and at a written
one), each followed by a new lock. At each corner's parameter set a 20 mV
supply step of each sign, ramped over 10 ns, 100 cycles after lock at 400,
500 and 560 MHz, moves the model's line by the corner's measured supply
sensitivity, and lock must hold with lost clear; a phase error of +-75 ps
that the detector does not see must end lock exactly loss_count + 1 edges
after near's run of low samples begins, and set lost.

The reset test is compiled with every warning of Icarus on (-Wall), and any
warning is a failure of the bench: Icarus reports a port bound to a signal of
another width only as a warning, so a synchroniser one bit too narrow would
otherwise pass. tests/test_logic.py applies controller slips from
tests/cases/slips to a copy of the RTL (lock one cycle late, near low after
lock ignored, near low pausing the lock count, a status synchroniser one bit
too narrow) and checks that the bench or the reset test fails each.

`make synth` maps the RTL to generic gates with Yosys and fails on a latch, an
unknown cell or a missing module.
