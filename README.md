# LUGSCA

LUGSCA is a fully differential switched-capacitor gain stage for the SKY130 power-management
chip. It amplifies the battery-voltage and shunt-current sense taps by 2 or 8, selected by a
pin, and drives the SAR ADC's sampling array. In x8 it settles to 0.02% within 200 ns at a
2 MHz clock, from 1.7 to 1.9 V and from -40 to 125 C. The amplifier is a folded-cascode OTA
whose NMOS and PMOS cascodes are each regulated by a booster amplifier (gain boosting, as in
the thesis Design of Operational Amplifier for Pipelined Analog to Digital Converter,
sections 4.4 to 4.6). A switched-capacitor CMFB, a self-biased beta-multiplier bias generator
with start-up, bottom-plate sampling on cap_mim_m3_1 units and transmission-gate switches
complete the stage.

```
 vinp --[TG p1d]--+-- A: 2 x Cs --+                  +--- Cf ---+
                  +-- B: 6 x Cs --+ sum_p -----------|-        +|--- voutp --- 1 pF
          [TG p2] bottom-plate short                 |   ota    |
                  +-- B: 6 x Cs --+ sum_n -----------|+        -|--- voutn --- 1 pF
 vinn --[TG p1d]--+-- A: 2 x Cs --+                  +--- Cf ---+
 vcm ---[TG p1] summing nodes, output short, CMFB refresh       bias --- every bias current
 phi1, phi2, gain, rst_n --- gain_ctrl --- clkgen --- switch gates;   range, ready --- SAR
```

Each side samples the tap on eight 250 fF units (2 pF) in phase 1. In phase 2 the bottom
plates of the two sides are shorted and the charge moves onto one 250 fF feedback unit, so
the differential gain is Cs/Cf and the tap's common mode is rejected. In x2 only group A
samples the tap, and group B holds its bottom plates at vcm, so the feedback factor and the
settling are the same in both ranges.

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, at
tt (1.8 V, 27 C) unless the row says otherwise. They come from the run
`signoff run signoff/lugsca.toml` of RESULTS_RUN, whose verdict was RESULTS_VERDICT. The CPU
time is that of `signoff sim signoff/lugsca.toml BENCH --corner tt` for the bench's runs at tt,
measured with `/usr/bin/time` on a loaded machine.

RESULTS_TABLE

The whole CI run (`.ci/run` in a clean clone, 8 cores) took RESULTS_WALL of wall time.

![stage bench at tt](doc/plots/stage_tt.png)

The plot is the stage bench at tt from the schematic (`make plot`, written by
scripts/plot_stage.py from the bench's own table). Circles are the gain times the sampled
input of each judged conversion, at the instant the output is read.

## Ports

| port | direction | description |
|---|---|---|
| vinp, vinn | input | sense tap, from 0 V to vdd, driven through at most 1 kohm |
| voutp, voutn | output | 1.6 V differential full scale, common mode 0.9 V, 1 pF each |
| vcm | input | 0.9 V reference, at most 500 ohm behind 20 pF |
| phi1, phi2 | input | two-phase non-overlapping clocks, 2 MHz, CMOS levels, at least 8 ns non-overlap |
| gain | input | 1 selects x8, 0 selects x2 |
| rst_n | input | asynchronous reset, active low; must stay low for at least 11.4 us after vdd passes 1.7 V |
| range | output | 1 while the conversion in phase 2 was taken in x8 |
| ready | output | high from the third rising edge of phi1 after reset is released |
| vdd, vss | supply | 1.7 to 1.9 V |

The output is valid at the end of phase 2 while ready is high, and the SAR samples it there.
The gain pin passes a two-flop synchroniser and the range register, all clocked on the rising
edge of phi1, so a range change applies from the third phi1 edge after the pin moves, and the
range output tells which range each conversion used.

The minimum reset time is 10 us for the bias to start, which is the startup row's limit, and
1.4 us for the preset to bring the outputs and the CMFB capacitors to their nominal charge.
While rst_n is low, clkgen holds p1 on and p2 off and the CMFB is preset. In the stage run at
tt the output common mode sits at 0.904 V from 0.5 us after the end of the supply ramp until
release. The stage bench releases reset at exactly the minimum time at every corner, so the
function rows cover it.

## Blocks

| block | view | contents |
|---|---|---|
| ota_core | xschem/ota_core.sch | folded cascode with an nfet_01v8_lvt input pair, PMOS sources, pfet_01v8_lvt cascodes, NMOS cascodes, long NMOS sinks split into a fixed and a CMFB half, and the replica half-branch that sets the CMFB reference |
| boost_n | xschem/boost_n.sch | folded-cascode booster with a pfet_01v8_lvt pair on the NMOS-cascode sources (0.20 V), continuous-time CMFB to vcasn |
| boost_p | xschem/boost_p.sch | folded-cascode booster with an NMOS pair on the PMOS-cascode sources (vdd - 0.20 V), continuous-time CMFB to vcasp |
| cmfb | xschem/cmfb.sch | switched-capacitor CMFB on cap_mim_m3_1, its switches and the reset preset |
| bias | xschem/bias.sch | beta multiplier on res_high_po with start-up, cascoded mirrors for every bias current, vcasn and vcasp |
| tgate | xschem/tgate.sch | lvt transmission gate with half-size dummies |
| clkgen | xschem/clkgen.sch | phase buffers, the delayed-fall input phase, x8 gating, complementary outputs, reset state |
| ota | spice/ota.spice | ota_core, both boosters and cmfb, with cmc brought out |
| sampler | spice/sampler.spice | groups A and B of eight units a side, feedback units and their switches |
| lugsca | spice/lugsca.spice | top level: ota, sampler, bias, clkgen and gain_ctrl |
| gain_ctrl | rtl/gain_ctrl.sv | synchroniser, range register, ready and the preset request, mapped by Yosys onto sky130_fd_sc_hd |

Each xschem schematic is typed out from the device list beside it (xschem/NAME.cell) by
xschem/typeout.py, and `make check` fails when the two differ. The netlists are written by
xschem in the build. gain_ctrl is synthesised by scripts/synth_logic.tcl and written as calls
of the kit's standard cells by scripts/logic_spice.py, so ngspice simulates the cells'
transistors.

## Use

The project needs these tools on PATH: ngspice 45, xschem, Yosys, Python 3 with pip, GNU make,
patch, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in
signoff/pending, and is not a sign-off. The kit is read from PDK_ROOT (default /opt/pdk).

Run the whole stage at typical and draw its waveform (doc/plots/stage_tt.png):

    make plot

Pass the tests, which build everything, run the measurement tests and then `signoff run` on
every configuration in signoff/:

    make test

Both commands install the Python packages in requirements.txt first. `make sim BENCH=loops
CORNER=ss_cold` runs one bench at one corner. CI runs `.ci/run`, which calls `make test`.

## Open items

signoff/pending lists every row not met and every part of the specification not built yet,
each with its reason, and CI prints it. The ota layout, the real-number model, the logic's
bench, reset test and flow, the mismatch run of the stage at ss_cold and the crossings outside
CI are not built yet.

## Documents

- doc/design_review.rst, the review of the plan and what covers each finding.
- doc/failures.md, the design failures met so far with their causes and fixes.
