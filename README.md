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

The figures below come from one run of `bash .ci/run` in a clean clone at
commit 36752ac, which runs `signoff run signoff/vcdl.toml` and
`signoff run signoff/gemlin.toml`, at the three corners (tt_27C_1v20,
ss_125C_1v14, ff_m40C_1v26) and, for the mismatch rows, the fixed-seed run of
20 samples at tt_27C_1v20. The worst value over the corners is given with its
corner. Every bench that holds the delay line runs on the line's extraction
(section 5), with the blocks round it as schematics. The source says
whether a figure comes from such a run (extracted line), from a bench with
no part of the line (schematic), from the phase-domain model with parameters
measured on the extracted line, or from the controller's RTL. The three rows
of the routed controller come from a later run of the flow bench alone
(section 4).

| Row | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| lowest reference spanned | at most 400 MHz | 374.4 MHz | ff_m40C_1v26 | extracted line | line bench |
| highest reference spanned | at least 560 MHz | 609.9 MHz | ss_125C_1v14 | extracted line | line bench |
| band overlap | at least 10 % | 83.5 % | ss_125C_1v14 | extracted line | line bench |
| static phase error, last tap | at most 40 ps | 1.78 ps | tt_27C_1v20 | extracted line | loop bench |
| spacing error, mismatch | at most 35 ps | 14.7 ps | tt_27C_1v20, sample 18 | extracted line | line bench |
| reference interval error, mismatch, offsets added | at most 35 ps | 21.3 ps | tt_27C_1v20, sample 2 | extracted line | line bench |
| spacing error, corners | at most 35 ps | 9.1 ps | ff_m40C_1v26 | extracted line | line bench |
| spacing error of the drawn line | at most 35 ps | 9.1 ps | ff_m40C_1v26 | extracted line | line bench, vcdl sign-off |
| duty error, mismatch | at most 4 % | 1.60 % | tt_27C_1v20, sample 1 | extracted line | line bench |
| duty error, corners | at most 4 % | 0.73 % | ff_m40C_1v26 | extracted line | line bench |
| bias slope error | at most 15 % | 4.5 % | ff_m40C_1v26 | extracted line | bias bench |
| line slope error | at most 15 % | 9.38 % | ff_m40C_1v26 | extracted line | line bench at commit 783f0f7 |
| random jitter, estimate | at most 4 ps | 2.36 ps | ss_125C_1v14 | model | model bench |
| lock time | at most 2 us | 1.68 us | every corner | model and RTL | model bench |
| power, 500 MHz, taps loaded | at most 7 mW | 4.93 mW | ff_m40C_1v26 | extracted line | loop bench |
| loop bandwidth, lowest | at least 5 MHz | 5.82 MHz | ss_125C_1v14 | model | model bench |
| loop bandwidth, highest | at most 15 MHz | 7.32 MHz | tt_27C_1v20 | model | model bench |
| lock at the typical corner | locked = 1 | 0 (missed) | tt_27C_1v20 | extracted line | loop bench |
| lock at every corner | locked = 1 | 0 (missed) | every corner | extracted line | loop bench |
| model against transistors, settling | at most 20 % | 11.4 % | ff_m40C_1v26 | model and extracted line | loop bench |
| controller bench failures | 0 | 0 |  | RTL | logic bench |
| unknown outputs after reset | 0 | 0 |  | RTL | logic bench |
| setup slack, 5 % derate | at least 0 ns | 0.836 ns | slow Liberty | routed controller | flow bench (section 4) |
| hold slack, 5 % derate | at least 0 ns | 0.106 ns | fast Liberty | routed controller | flow bench (section 4) |
| detailed-route violations | 0 | 0 |  | routed controller | flow bench (section 4) |
| guard pattern at lock (project row) | s1 low, s3 high | met | tt_27C_1v20 | extracted line | loop bench |
| held common mode of the pumps (project row) | at most 30 mV | 13.5 mV | ss_125C_1v14 | schematic | pump bench |
| common-mode injection imbalance (project row) | at most 45 nA | 33.9 nA | ff_m40C_1v26 | schematic | pump bench |
| pump headroom margin (project row) | at least 30 mV | 46.4 mV | ss_125C_1v14 | schematic | pump bench |
| pump current flatness (project row) | at least 0.9 | 0.955 | ff_m40C_1v26 | schematic | pump bench |
| controller's lock flag (project row) | 1 | 1 | tt_27C_1v20 | extracted line and RTL | loop bench |
| error at release (project row) | -600 to -400 ps | -325.6 ps (missed) | ss_125C_1v14 | extracted line | loop bench |

The loop bench releases preset with the line about a quarter period short
and settles to a static error under 2 ps at every corner, and the
controller asserts its lock flag in the transistor loop at every corner, but
the bench's own locked stays 0. At tt_27C_1v20 and ff_m40C_1v26 the mean of
Vctrl+- is still moving when the run ends (design notes 5.11). At
ss_125C_1v14 the start is only 326 ps short, since band 0 reaches less than a
quarter period there, and the phase error is still settling over the last 64
edges. Under CI's load the loop run itself took 1227 s to 1298 s a corner,
above the 15 minutes that the plan allows it on one core.

The drawn line passes the kit's DRC deck and LVS, and its spacing row is
met at every corner. The CI run gave a line slope error of 15.6 % in band 0
at ff_m40C_1v26, which came from the sweep deck's 25 ps time step rather
than from the line. With 5 ps steps in the bands that give the slope, the
line bench alone (signoff sim at commit 783f0f7, one corner at a time) gives
9.38 % there, and that row's figure is from this run (design notes 1.12).
Every row not met stands in signoff/pending with its reason. That CI run
took 3989 s on 8 cores, with the two sign-offs side by side. The DLL's ended
SIGNOFF OPEN (rows 3110 s, planted faults 869 s) and the drawn line's
SIGNOFF PASS, and all four planted faults were caught. The tuning curves in
doc/plots come from the same run's line bench at tt_27C_1v20, and the layout
plot from make layout at the same commit. The lock transient, settling and
phase-noise plots are from the schematic runs named in doc/model.rst.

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

## 4 Controller flow

`make flow` takes the controller's RTL (rtl/*.sv) through the stock
OpenROAD flow scripts for ihp-sg13g2 at $FLOW_HOME on one core, from Yosys
with its built-in read_slang to a routed and filled block. flow/run.sh runs
the flow in build/flow with the settings of flow/config.mk and the
constraints of flow/constraint.sdc, and gemlin/flow_bench.py reads the
figures from the flow's reports. The same bench runs as `flow` in
signoff/gemlin.toml. A failed flow, a missing report or an unread section
fails the bench.

The flow loads the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
standard-cell Liberty as two corners, so that placement, clock-tree and
routing repair see both. Every delay is derated by 5 % (0.95 early, 1.05
late). The clocks are listed below. No host clock frequency is specified,
so hclk is held to the fastest ref/4 clock, well above the 50 MHz of the
controller's benches. The ref_clk and clk4 group is asynchronous to hclk.
rst_n and ref_ok are false paths, because they enter through synchronisers,
and every other port takes 20 % of its clock's period outside the block.

| Clock | Source | Period |
|---|---|---|
| ref_clk | port ref_clk, 560 MHz | 1.786 ns |
| clk4 | ref_clk divided by 4 in the prescaler, from buffer clk4_root1 | 7.143 ns |
| hclk | port hclk, 140 MHz | 7.143 ns |

The figures below come from `signoff sim signoff/gemlin.toml flow --corner
tt_27C_1v20` at commit 7e10a87, which ran the flow in 288 s. Each
slack is the worst path of both clock groups, recovery and removal included.

| Figure | Limit | slow | fast | Worst |
|---|---|---|---|---|
| setup slack (ns) | at least 0 | 0.836 | 1.412 | 0.836 |
| hold slack (ns) | at least 0 | 0.255 | 0.106 | 0.106 |
| detailed-route violations | 0 |  |  | 0 |

The routed block holds 1186 cells in 22785 um2, 45 % of its 50206 um2 core.
Detailed routing takes about 200 s of the run. The block is not used
further yet, so its GDS and netlist stay in build/flow.

## 5 Drawn line

The delay line with its bias (vcdl: vcdl_bias, four stages and the dummy
fifth, and ten band loads) is drawn as one block by layout/vcdl.tcl, a Magic
script that uses the kit's device generators. `make layout` writes
build/layout/vcdl.gds and the plot below, which layout/plot.py makes with
KLayout from that GDS. Every other block stays schematic.

![vcdl layout](doc/plots/vcdl_layout.png)

The stages sit in one row at a pitch of 53.98 um, with each stage's two band
loads under it and the bias at the left. Every stage and band load is drawn
alike, so that the four intervals see the same wiring. The band bits run on
Metal3 under the band loads, and vbp and vbn on Metal3 between the loads and
the stages. The block measures 447.5 um by 47.5 um (21239 um2, make layout
at commit 36752ac). Its cells are listed below.

| Cell | Size (um) | Devices |
|---|---|---|
| vcdl_stage | 53.98 x 21.7 | 12 MOS |
| band_load | 26.99 x 15.03 | 5 MOS, 5 cap_cmim |
| vcdl_bias | 174.42 x 25.73 | 27 MOS, 5 rppd |
| vcdl | 447.5 x 47.5 | 192 |

`signoff run signoff/vcdl.toml` checks the block with the kit's KLayout DRC
deck, matches Magic's extraction against build/netlist/vcdl.spice with
netgen, and runs the line bench's lock deck on the extracted netlist at the
three corners (row spacing_error_drawn). In signoff/gemlin.toml the drawn vcdl
takes the place of its three cells, so every row of the DLL runs on the
extracted line. The extraction gives 10.5 fF to 11.3 fF on each starved
node and 8.9 fF on each tap, against the 1.5 fF and 4 fF that the schematic
line carried as estimates (design notes 1.11).

## 6 Use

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
controller mapped to generic gates by Yosys), `make flow` (the controller
routed by the OpenROAD flow, section 4), `make layout` (the drawn
line's GDS and plot), `make crossings` (each block's shortest bench at
the four crossing corners) and `make datasheet RUN="..."` (the datasheet's
performance and jitter tables from the sign-off run in build/signoff, named
as RUN).

The project needs these tools on the path: xschem, ngspice (with OSDI and
d_cosim), Icarus Verilog (iverilog and vvp, with ngspice's ivlng library),
Yosys, OpenROAD with OpenROAD-flow-scripts at FLOW_HOME, Magic, Python 3 with numpy, scipy, matplotlib, pytest, cocotb and
klayout (installed by `make setup` from the Python registry), the IHP SG13G2
kit under PDK_ROOT (default /opt/pdk), and `signoff`, the sign-off command.
`signoff` judges every bench against the locked limits in
signoff/gemlin.limits.toml and signoff/vcdl.limits.toml. Its last line is
the verdict, and only a last line of `SIGNOFF PASS` is signed off. Every row
not met yet stands in signoff/pending with its reason, and CI prints that
list.

## 7 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf cells, xschem schematics |
| spice/ | hand-written levels: vcdl, dll_core, gemlin_dll |
| layout/ | the drawn line's Magic script, its GDS finishing step and the layout plot (KLayout) |
| rtl/ | the controller, gemlin_ctrl, in SystemVerilog |
| flow/ | the controller's OpenROAD flow: run script, settings, SDC and hooks |
| benches/ | ngspice benches (bias, line lock, offsets and sweep decks, pump, pd, support), the controller's reset test and cocotb bench, and the d_cosim wrapper of the loop run |
| gemlin/ | measurements, the model and its bench, the loop run, the line bench's driver and figures, the flow bench and the datasheet's tables (Python) |
| tests/ | pytest tests, the cases they read (tests/cases) and the planted faults (tests/faults) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, controller, model, crossings, design review and design notes; plots in doc/plots |
