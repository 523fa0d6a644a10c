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

The figures below come from one `signoff run signoff/gemlin.toml` of the
transistor schematics at commit d839841, at the three corners (tt_27C_1v20,
ss_125C_1v14, ff_m40C_1v26) and the fixed-seed mismatch run of 20 samples at
tt_27C_1v20. That run predates the redesigned bias, pumps and common-mode
loop, the controller and the phase-domain model, so the table describes the
first loop and not the present design. The model's figures are in the
results section of the phase-domain model document (schematic parameters,
commit 29f1171), and the runs since then are in the design notes. The run column
names the bench; the worst value is given with its corner.

| Row | Limit | Worst (schematic) | Corner | Run |
|---|---|---|---|---|
| lowest reference spanned | at most 400 MHz | 153.8 MHz | ff_m40C_1v26 | line bench |
| highest reference spanned | at least 560 MHz | 691.8 MHz | ss_125C_1v14 | line bench |
| band overlap | at least 10 % | 63.2 % | ss_125C_1v14 | line bench |
| static phase error, last tap | at most 40 ps | 0.83 ps | ss_125C_1v14 (not locked) | loop run |
| spacing error, mismatch | at most 35 ps | 13.2 ps | tt_27C_1v20, sample 11 | line bench |
| reference interval error, mismatch | at most 35 ps | 13.2 ps | tt_27C_1v20, sample 11 | line bench (offsets of detector and pumps not added) |
| spacing error, corners | at most 35 ps | 8.6 ps | ff_m40C_1v26 | line bench |
| duty error, mismatch | at most 4 % | 1.95 % | tt_27C_1v20, sample 1 | line bench |
| duty error, corners | at most 4 % | 0.57 % | ff_m40C_1v26 | line bench |
| bias slope error | at most 15 % | 30.8 % (missed) | ff_m40C_1v26 | bias bench |
| line slope error | at most 15 % | 24.3 % (missed) | ff_m40C_1v26 | line bench |
| random jitter | at most 4 ps | not measured | | model (not built) |
| lock time | at most 2 us | not measured | | model (not built) |
| power, 500 MHz, taps loaded | at most 7 mW | 1.87 mW | tt_27C_1v20 | loop run |
| loop bandwidth | 5 to 15 MHz | not measured | | model (not built) |
| lock at the typical corner | locked = 1 | 1 | tt_27C_1v20 | loop run |
| lock at every corner | locked = 1 | 0 (missed) | ss_125C_1v14 | loop run |
| model against transistors | at most 20 % | not measured | | model (not built) |
| controller bench, reset, slack, routing | as specified | not measured | | controller (not built) |
| guard pattern at lock (project row) | s1 low, s3 high | met | tt_27C_1v20 | loop run |

The loop run at tt_27C_1v20 searches band 4 as the controller would, presets
Vdiff to -321 mV so that the line starts a quarter period short (start error
-480 ps), releases preset 0.8 ns after a reference edge, and locks within
76 ns. It also locks at ff_m40C_1v26 (band 6, 62 ns). At ss_125C_1v14 the
common-mode loop lets the mean of Vctrl+- drift, so the run does not report
lock; signoff/pending gives the reasons of every row not met. The lock
transient and the tuning curves of that run are in doc/plots/.

The loop run took 7.9 minutes at tt_27C_1v20 on one core while the other
benches shared the machine (run_seconds = 475), and the whole sign-off 11.5
minutes on 8 cores (83 minutes of processor time).

## 3 Use

Two commands set up and run everything on a fresh machine with the tools
below:

    make loop      # installs the Python packages, netlists the cells, runs the loop at tt_27C_1v20
    make test      # installs the Python packages, netlists the cells, runs the measurement tests

`make loop` prints the loop's figures (`locked = 1` when the last tap has
held lock) and writes build/loop/lock_transient.png. `make signoff` runs the
whole sign-off, which CI runs as `.ci/run`.

The project needs these tools on the path: xschem, ngspice (with OSDI),
Python 3 with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under
PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command. `signoff`
judges every bench against the locked limits in signoff/gemlin.limits.toml;
its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed
off. Every row not met yet stands in signoff/pending with its reason, and CI
prints that list.

## 4 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | hand-written levels: vcdl, dll_core, gemlin_dll |
| benches/ | ngspice benches: bias, line (lock and sweep decks), pump, pd, support |
| gemlin/ | measurements, the loop run, and the line bench's driver and figures (Python) |
| tests/ | pytest tests of the measurements |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
