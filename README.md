# wenmere-vco

wenmere-vco is a 5.2 GHz differential LC oscillator hard macro in IHP SG13G2 for the 5 GHz radio of a sensor-node chip that sleeps most of the time and must wake to a clean carrier on demand. An NMOS cross-coupled pair drives one centre-tapped symmetric coil, a 3-bit MIM bank sets the band, a cascode tail mirror sets the current and powers the core down, and a CML buffer drives the mixer input. A small SystemVerilog sequencer wakes the macro: on PD release it fast-charges the tail's bias filter and raises READY after a fixed count of the 40 MHz reference clock.

The symmetric coil under differential drive is what sets the design apart. One centre-tapped coil replaces two single-ended ones, and its differential Q is higher than its single-ended Q, because under differential drive the substrate networks at its two terminals are in series and take less of the current.

```
                  VDD (centre tap)
                       |
            +------ coil_sym ------+           model, outside the drawn core
            |                      |
       TP --+--------+    +--------+-- TN -------------+
            |        |    |        |                   |
        vco_bank    vco_pair (cross-coupled)       vco_buffer --> OUTP, OUTN
   (B0 B1 B2, VMID)      |                             |           150 fF each
            |          TAIL                          NBUF
            +----- VMID  |                             |
                      vco_tail (IREF, PD, FAST) -------+
                         |
                        VSS            wake_seq (clk, pd) --> fast, ready
```

vco_core (pair, tail and bank) is the drawn cell. Every bench simulates its extraction, and vco_macro joins it to the coil model and the buffer, which stay a model and a schematic.

![vco_core as drawn](doc/figures/vco_core.png)

The core is drawn about one vertical axis: the pair on top as a common-centroid cross-quad with dummies, the bank below it with each unit's TP plate to the west, its switch on the axis and its TN plate to the east, and the tail along the bottom with the reference unit in the middle of its 30 mirror units and the filter capacitors and bias periphery to the sides. TP and TN leave at the top edge on TopMetal2, and the control pins at the bottom edge on Metal4. The plot comes from `make figures`, after `make layout`, at commit b1943f1.

## Results

The figures below come from the run of `.ci/run` on a clean clone of commit b1943f1 with an empty HOME on 2026-12-25 (called the CI run here and in the docs), which runs `signoff run` on signoff/vco.toml, signoff/vco_core.toml and signoff/vco_restart.toml side by side (27 minutes on 8 cores from the clone to the verdicts, the machine otherwise idle). Extracted means the drawn core from its Magic extraction, with the fingers merged and the folded resistors joined (layout/merge_fingers.py), and the buffer and coil from their schematic and model; every transistor row judges that. Model means the coil model or the real-number model, whose parameters the model bench takes from the extracted macro at each corner. Worst is the worst of the five corners (typ, slow_cold, slow_hot, fast_hot, fast_cold). The sign-off's mismatch rows take four samples per corner for tuning and ten for start-up; the 30-sample runs of `make mismatch` and the corner crossings of `make corners` are in [doc/corners.rst](doc/corners.rst), and every row with its limit is in [doc/datasheet.rst](doc/datasheet.rst).

| row | limit | typ | worst | at | view |
|---|---|---|---|---|---|
| lowest frequency, code 0 | at most 5.15 GHz | 4.919 GHz | 5.048 GHz | fast_hot | extracted |
| highest frequency, code 7 | at least 5.35 GHz | 5.581 GHz | 5.455 GHz | slow_cold | extracted |
| largest step between codes | at most 2.5% | 2.01% | 2.30% | slow_hot | extracted |
| smallest step, in code order | at least 0% | 1.65% | 1.46% | fast_cold | extracted |
| code 0 and code 7 over mismatch | as above | | 5.049 and 5.436 GHz | fast_hot, slow_cold | extracted |
| largest step over mismatch | at most 2.5% | | 2.30% | slow_hot | extracted |
| buffer swing into 150 fF per side | at least 400 mVpp | 884 mVpp | 831 mVpp | fast_hot | extracted |
| start-up ratio, pair over tank loss | at least 2 | 4.43 | 2.82 | slow_hot | extracted |
| start-up ratio over mismatch | at least 2 | | 2.79 | slow_hot | extracted |
| oscillates from a 1 mV start | 1 | 1 | 1 | every corner | extracted |
| PD release to settled amplitude | at most 300 ns | 67.4 ns | 95.4 ns | slow_hot | extracted |
| PD release to READY | at most 400 ns | 359.0 ns | 359.0 ns | every corner | extracted |
| READY after settling | at least 0 ns | 291.6 ns | 263.6 ns | slow_hot | extracted |
| carrier after wake-up, code 4 | 5.15 to 5.35 GHz | 5.276 GHz | | typ only | extracted |
| carrier swing after wake-up | at least 400 mVpp | 898 mVpp | 836 mVpp | fast_hot | extracted |
| supply current, VDD and IREF | at most 10 mA | 6.74 mA | | typ only | extracted |
| power-down current, VDD and IREF | at most 2 uA | 0.010 uA | 0.310 uA | fast_hot | extracted |
| supply pushing, code 4 (stretch) | at most 50 MHz/V | 26.4 MHz/V | 35.0 MHz/V | fast_cold | extracted |
| largest lv gate voltage (own row) | at most 1.65 V | 1.31 V | 1.42 V | fast_cold | extracted |
| tail FM at 1 MHz, estimate (own row) | at most -105 dBc/Hz | -109.8 dBc/Hz | -106.9 dBc/Hz | fast_cold | extracted core, schematic replica tail |
| coil inductance, differential | 1.98 to 2.02 nH | 2.000 nH | 1.998 nH | slow_hot | model |
| coil Q, differential | 9.9 to 10.1 | 10.00 | | typ only | model |
| coil Q, differential over single-ended | at least 1 | 1.152 | | typ only | model |
| phase noise at 1 MHz, Leeson estimate | at most -105 dBc/Hz | -113.7 dBc/Hz | -110.4 dBc/Hz | slow_hot | model, from the extracted macro |
| phase noise at 1 MHz (stretch) | at most -110 dBc/Hz | -113.7 dBc/Hz | -110.4 dBc/Hz | slow_hot | model, from the extracted macro |
| phase noise with the tail's FM term, estimate (own row) | at most -105 dBc/Hz | -108.3 dBc/Hz | -106.4 dBc/Hz | fast_cold | model, from the extracted macro |
| model against transistors, every code | at most 1% | 0.037% | | typ only | model and extracted |
| sequencer bench around the model, failures | 0 | 0 | | once | RTL and model |
| sequencer reset from X-filled state, unknown outputs | 0 | 0 | | once | RTL |
| OpenROAD flow: routing violations, derate | 0, 5% | 0, 5% | | slow and fast | routed |
| OpenROAD flow: setup and hold slack, slow | at least 0 ns | 4.356 and 0.388 ns | | slow | routed |
| OpenROAD flow: setup and hold slack, fast | at least 0 ns | 4.737 and 0.135 ns | | fast | routed |
| PD during the fast charge: release to READY (own row) | at most 400 ns | 356.0 ns | | typ only | extracted, with the sequencer |
| PD during the fast charge: READY after settling (own row) | at least 0 ns | 316.6 ns | | typ only | extracted, with the sequencer |
| 10 ns PD pulse: release to READY (own row) | at most 400 ns | 361.0 ns | | typ only | extracted, with the sequencer |
| 10 ns PD pulse: READY after settling (own row) | at least 0 ns | 329.6 ns | | typ only | extracted, with the sequencer |
| 10 ns PD pulse: to READY low and to FAST high (own rows) | at most 2 ns | 1.08 and 1.09 ns | | typ only | extracted, with the sequencer |

Every configuration ended SIGNOFF PASS there. vco.toml: every row met at every corner, and its three faults caught (the coil's tap on VSS by the start-up row, the counter left out of the sequencer's asynchronous reset by the sequencer bench, and the bias filter's bypass switch with its gate labels swapped by the phase-noise total, which fell to -95.3 dBc/Hz at fast_cold). vco_core.toml: DRC clean, LVS match, the start-up ratio on the core at least 2.82 (slow_hot) at typ, slow_hot and fast_cold, our own rules with a largest tie distance of 12.88 um and no wide-line spacing violation, and both layout and schematic faults caught by LVS. vco_restart.toml: the restarts from PD on the transistors with the sequencer at typ, all six rows met. No row of the specification is on [signoff/pending](signoff/pending), which lists what is not built or not met yet: the varactor fine-tuning input that the specification leaves to later work, a row of its own for the stability of the tail's fast-charge loop, and three aims of the plan (TP and TN wiring, the step budget and the tail FM aim of -115 dBc/Hz), each with its figure. At the eight corner crossings of `make corners` every row is met, code 7 no lower than 5.367 GHz (ff MOS with wcs passives, 1.32 V, -40 C) and code 0 no higher than 5.128 GHz (ss MOS with bcs passives, 1.08 V, 125 C).

## Set-up

```
make typ     # every bench at typ on the extracted core, side by side, printing its figures
make test    # pytest of the measurement and layout code, then signoff run on every configuration side by side
```

Both build what they need first: the leaf netlists from xschem into build/, the layout of the core with Magic into build/layout/, its extraction, and the sequencer's d_cosim library with ngspice's vlnggen and Verilator. Other targets:

| target | what it does |
|---|---|
| make layout | runs the Magic scripts of pair, bank, tail and core, writing build/layout/vco_core.gds |
| make extract | `signoff extract` of the core, then layout/merge_fingers.py, which joins Magic's single-finger devices back into one device each, joins the segments of each folded resistor back into one resistor, and moves couplings under 0.1 fF to ground, so that the benches run in minutes |
| make pex | the extraction, then every bench at typ on it |
| make corners | the short benches at the corner crossings, into doc/corners.rst (outside CI) |
| make mismatch | 30 fixed-seed samples of tune and startup at typ and at each row's worst corner, into doc/corners.rst (outside CI) |
| make figures | doc/figures/vco_core.png from the GDS |
| make model | the model bench at typ: the model's parameters from the macro's own .ac, .noise and transients, then the model against the transistors at every code, side by side |
| make wake | the wake bench on the transistors at typ, then the sequencer's self-checking bench around the model |
| make seq | the sequencer's self-checking bench and its Icarus reset test |
| make flow | wake_seq through the stock OpenROAD flow with sg13g2_stdcell (flow/README.md) |
| make datasheet | a fresh sign-off run of every configuration, then the datasheet's plots and table (doc/datasheet.rst) |

The project needs ngspice 45, xschem, Magic, Verilator, Icarus Verilog, OpenROAD with Yosys and the OpenROAD flow scripts in $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), Python 3 with NumPy, pytest and the klayout module, and the `signoff` command. `signoff` is the project's sign-off. It runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Ports

vco_macro:

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32 V) | supply, also the coil's centre tap |
| VSS | supply | 0 V | ground |
| IREF | input | 100 uA | reference current from the chip's bias generator, drawn into the pin; opened in power-down |
| PD | input | 0 or VDD | power-down, active high; must be high while the supply comes up |
| FAST | input | 0 or VDD | bypasses the tail's bias filter while high, driven by wake_seq |
| B0, B1, B2 | input | 0 or VDD | band code, B2 the MSB; code 0 is the lowest frequency and 7 the highest |
| OUTP, OUTN | output | differential, at least 400 mVpp | buffer outputs into the mixer, 150 fF per side |

wake_seq:

| port | direction | function |
|---|---|---|
| clk | input | 40 MHz reference clock |
| pd | input | power-down; resets the sequencer asynchronously |
| fast | output | high in power-down, falls 6 cycles after the synchronised release |
| ready | output | rises 13 cycles after the synchronised release |

In ngspice the sequencer runs through d_cosim as wake_seq_cosim, with in[1:0] = {pd, clk} and out[1:0] = {ready, fast}.

vco_model, the real-number model for chip simulations (model/vco_model.sv, not for synthesis):

| port | direction | type | function |
|---|---|---|---|
| pd | input | logic | power-down, active high |
| code | input | logic [2:0] | band code |
| vdd | input | real, V | supply, for the pushing |
| iref | input | real, A | reference current; the tail, the supply current and the charge time follow it |
| freq_hz | output | real, Hz | carrier frequency |
| amplitude_v | output | real, V | peak differential amplitude at the tank, 0 in power-down |
| idd_a | output | real, A | supply current, VDD and IREF together |
| pn_1m_dbc | output | real, dBc/Hz | Leeson estimate at 1 MHz offset |
| pn_total_1m_dbc | output | real, dBc/Hz | the same with the tail's FM term added |
| settled | output | logic | rises the modelled wake-up time after PD falls, clears with PD |
| clk_out | output | logic | toggles at freq_hz while awake |

Its parameters come from the model bench at each corner (model/extract.py writes them into model_parameters.txt in its run folder), and its defaults are round typ values for logic simulations such as the sequencer's bench. The equations and the fit are in [doc/datasheet.rst](doc/datasheet.rst).

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf schematics (vco_pair, vco_tail, vco_bank, vco_buffer), and bank_units.py, which types the bank's seven identical units |
| layout/ | Magic scripts of vco_pair, vco_tail, vco_bank and vco_core, the GDS post-step for the resistors, extract.toml (the core for `signoff extract`), the merge step for the extraction, our own LU.b and wide-line check (rules.py) and the plot script |
| spice/ | coil_sym, vco_core and vco_macro |
| rtl/ | wake_seq and its d_cosim wrapper |
| model/ | the real-number model and the model bench that takes its parameters |
| flow/ | OpenROAD configuration and script for wake_seq |
| bench/ | ngspice decks, and the sequencer's bench, reset test and their runner |
| meas/ | Python measurement code, run as the benches' post steps |
| tests/ | pytest, tests/cases/ (own inputs) and tests/faults/ (planted faults) |
| signoff/ | vco.toml, the locked vco.limits.toml, vco_core.toml for the drawn core, vco_restart.toml for the restarts from PD on the transistors, and the pending list |
| doc/ | design review table, design notes, corner crossings and mismatch (corners.rst), figures |
