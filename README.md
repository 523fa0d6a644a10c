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
| benches/ | ngspice benches: bias, line, pump, pd, support, loop_behavioural |
| gemlin/ | measurements, the loop run and the line bench's figures (Python) |
| tests/ | pytest tests of the measurements |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design notes |
