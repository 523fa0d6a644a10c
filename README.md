<!-- ------------------------------------------------------------------------
README.md    Gemlin four-phase DLL
------------------------------------------------------------------------- -->

# Gemlin

Gemlin is a four-phase analog delay-locked loop in IHP SG13G2 (1.2 V,
sg13_lv devices, rppd and cap_cmim) that clocks a four-way time-interleaved ADC
from a 400 to 560 MHz reference. Its voltage-controlled delay line has four
current-starved stages whose delay is linear in the differential control
voltage, because a square-law bias stage makes the starving current close to
the reciprocal of a linear function of Vdiff. Two cross-connected charge pumps
set Vctrl+ and Vctrl-, a dynamic phase detector compares the reference with the
last tap, and a 5-bit switched load on every starved node selects one of 32
bands. At lock the line spans one reference period, and the four taps fall a
quarter period apart on the ADC's sampling-switch gates.

## 1 Block diagram

```
 ref -> in_buf -+-> stage1 -> stage2 -> stage3 -> stage4 -> dummy stage      band[4:0]
                |     |          |          |         |
                |  tap_buf    tap_buf    tap_buf   tap_buf -> tap1..tap4 (ADC switch gates)
                |                                     |
                +-> tap_buf (replica) ------> pd_dyn <-+
                +-> tap_buf (sampler clock) -> tap_sampler <- tap1..tap4 -> s1..s4
                +-> ref_detect -> ref_ok
     up/dn -> cp_half x2 (crossed) -> Vctrl+, Vctrl- <- cmfb, preset, ctrl_window
               vcdl_bias <- Vctrl+- ;  ref_bias -> every bias current
```

## 2 Results

RESULTS_TABLE

## 3 Controller

gemlin_ctrl (rtl/) runs on the reference divided by four and holds the
start-up sequencer, the band search, the tap guard, the lock flag and a
register port on its own host clock. Its states, sample patterns and lock
time are described in doc/controller.rst. The pins are listed below.

| Pin | Dir | Width | Description |
|---|---|---|---|
| ref_clk | in | 1 | reference clock from the analog receiver, divided by 4 inside |
| rst_n | in | 1 | asynchronous reset of the ref/4 domain, active low |
| ref_ok | in | 1 | reference present (ref_detect); low resets the ref/4 domain |
| s | in | 4 | tap samples, s[0] = s1 to s[3] = s4, line-node levels |
| win_hi | in | 1 | Vdiff above 90 % of its window |
| win_lo | in | 1 | Vdiff below -90 % of its window |
| en | out | 1 | bias and reference enable of the analog top |
| preset | out | 1 | pumps off, detector in reset, Vctrl+- held |
| start | out | 1 | with preset high, selects the start level (high) or Vdiff = 0 |
| band | out | 5 | band code, 0 is the fastest band |
| locked | out | 1 | lock flag |
| hclk | in | 1 | host clock of the register port |
| hrst_n | in | 1 | asynchronous host reset, active low |
| addr | in | 4 | register address |
| wdata | in | 16 | write data |
| wr | in | 1 | write strobe, one hclk cycle |
| rdata | out | 16 | read data of addr, combinational |

The registers are given in the next table. Counts are in ref/4 cycles, and
the reset values give the normal start-up. Unused bits and addresses read 0.

| Addr | Name | Bits |
|---|---|---|
| 0 | control | [0] enable (reset 1), [1] restart (write 1, reads 0), [2] auto_research (reset 0), [3] band_override (reset 0), [4] clear_lost (write 1, reads 0) |
| 1 | band_value | [4:0] override band (reset 0) |
| 2 | bias_count | [7:0] bias-start cycles (reset 16) |
| 3 | settle_count | [7:0] settling cycles after release (reset 20) |
| 4 | lock_count | [7:0] clear cycles before lock (reset 32) |
| 5 | timeout_count | [9:0] cycles after release before cal_fail or a new start (reset 256) |
| 6 | status | read only: [0] locked, [1] lost (sticky), [2] cal_fail, [7:3] band, [11:8] state |
| 7 | start_count | [7:0] cycles with start high before preset falls (reset 4) |

## 4 Use

Two commands set up and run everything on a fresh machine with the tools
below:

    make loop      # installs the Python packages, netlists the cells, runs the loop at tt_27C_1v20
    make test      # installs the Python packages, netlists the cells, runs the measurement tests

`make loop` prints the loop's figures (`locked = 1` when the last tap has
held lock) and writes build/loop/lock_transient.png. `make signoff` runs the
whole sign-off, which CI runs as `.ci/run`.

Other make targets run work outside CI: `make pd` (the detector bench),
`make model-cases` (the model bench at the three corners, whose parameter
sets it copies to tests/cases for the logic bench), `make synth` (the
controller mapped to generic gates by Yosys) and `make crossings` (each
block's shortest bench at the four crossing corners).

The project needs these tools on the path: xschem, ngspice (with OSDI and
d_cosim), Icarus Verilog (iverilog and vvp, with ngspice's ivlng
library), Yosys, Python 3 with numpy, scipy, matplotlib, pytest and cocotb
(installed by `make setup` from the Python registry), the IHP SG13G2 kit
under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command.
`signoff` judges every bench against the locked limits in
signoff/gemlin.limits.toml. Its last line is the verdict, and only a last
line of `SIGNOFF PASS` is signed off. Every row not met yet stands in
signoff/pending with its reason, and CI prints that list.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | hand-written levels: vcdl, dll_core, gemlin_dll |
| rtl/ | the controller, gemlin_ctrl, in SystemVerilog |
| benches/ | ngspice benches (bias, line lock and sweep decks, pump, pd, support), the controller's reset test and cocotb bench, and the d_cosim wrapper of the loop run |
| gemlin/ | measurements, the model and its bench, the loop run, and the line bench's driver and figures (Python) |
| tests/ | pytest tests, the cases they read (tests/cases) and the planted faults (tests/faults) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | controller, model, design review and design notes; plots in doc/plots |
