# hinge-e

hinge-e is a 2.4 GHz cascode class-E power amplifier, built as a hard macro for an IHP SG13G2
sensor-node chip that runs from a 1.2 V rail between -40 and 125 C. It takes 0 dBm from a
50 ohm source and is meant to deliver at least 9 dBm into 50 ohms at every corner, so that the
node can drop its external PA module.

The output stage is a common-source sg13_lv switch M1 under an sg13_hv common-gate cascode M2.
There is no shunt capacitor at the drain: M2's own drain capacitance, with its wiring, is the
class-E shunt capacitance, so the drawn layout sets the switching. A resonator at the switch gate
(4.2 nH with 5.0 pF) carries M1's gate charge, so the driver supplies little more than its loss.
The cascode gate VG is biased near 1.8 V from the 3.0 to 3.6 V I/O rail through an sg13_hv
replica of M2 on an rppd. VG keeps the inner node `mid`, which is M1's gate-to-drain voltage
with the switch off, under 1.4 V, and M2's gate-to-drain swing within its thick-oxide rating.
`mid` has no capacitor of its own, because the charge that one holds is dumped through M1 at
every turn-on, which cost the most PAE at the top of the band. The replica runs at a higher current density than M2, so VG rises with temperature
(1.81 V at tt and 2.05 V at ss_hot, `bias` bench of the sign-off run of 2026-12-25, extracted
pa_bias) and offsets M2's higher on-resistance at 125 C. VG is pulled to 0 V with EN low, at
code 0 and when IREF is lost. The PA supply is 1.1 to 1.3 V. Every active block (pa_driver, pa_cascode and pa_bias) is
drawn in Magic, and every row of the amplifier is simulated on the project's extraction of
them, with only the coils, the gate resonator and the load network as schematics.
The datasheet, `doc/datasheet.md`, is the user guide of the IP.

## Block diagram

```
           VDD 1.1-1.3 V                                     VDD
                |                                             |
RFIN --Cg--+--[pa_driver]---- GSW --+--[pa_resonator]--VSS   feed (4.7 nH)
 50 ohm    Lg  self-biased inverter,|   4.2 nH + 5.0 pF       |
           |   tapered chain on VDDD|   [pa_cascode]          |             +-- RFOUT 50 ohm
         cmim  Rs (rppd)            +-> M1 sg13_lv  D --------+--Cs--Lx||Cx--Lm||C3-+
                                        M2 sg13_hv  (mid)          [pa_load]        Lt
                                         ^ VG                                       Ct  (2f0 trap)
                IREF 10 uA, EN, PC[3:0] --[pa_bias]  replica + rppd + 22 pF, VDDIO 3.0-3.6 V
```

| block | view | ports | contents |
|---|---|---|---|
| `pa_driver` | xschem, drawn (`layout/pa_driver.tcl`) | RFIN GSW EN VDDD VSS GATE1 LGRET | Cg of a Cg-Lg high-pass match with a shunt rppd of 240 ohms (Lg, 8 nH, sits off the drawn block between GATE1 and LGRET), an rppd-fed-back first inverter at its trip point whose footer's gate rises over 167 to 255 ns after EN, a skewed second stage that parks GSW low without drive and, under a header, until the footer is on, a 14/22 um predriver whose low trip point sets a 54 % on-time at tt, an on-time limit that cuts a switch-gate pulse after about 0.27 ns at ff_cold (a replica of the first stage, a timer on out2 and a clamp on out2), and an 80/50 um output stage; 144 x 59 um |
| `pa_resonator` | xschem | A VSS | a project coil in series with a DC-blocking cap_cmim from A to VSS, with the inductance `l` and the capacitor's side `side` as parameters; at GSW 4.2 nH with 5.0 pF (57.6 um) |
| `pa_cascode` | xschem, drawn (`layout/pa_cascode.tcl`) | D G VG VSS | M1 760 um / 0.13 um (152 fingers), M2 745 um / 0.45 um (149 fingers), no capacitor at `mid`; 84 x 47 um |
| `pa_bias` | xschem, drawn (`layout/pa_bias.tcl`) | IREF VG EN PC[3] PC[2] PC[1] PC[0] VDDIO VSS | IREF mirrored through PC-weighted legs (interdigitated, with dummies) into an sg13_hv replica of M2 (2 um, 0.45 um) on an rppd, 22 pF of cap_cmim on VG, low-side switching only, NMOS pull-down of VG with EN low, code 0 or IREF lost; 468 x 90 um |
| `pa_load` | xschem | D RFOUT VDD VSS | 4.72 nH feed with a 20 pF supply decoupling, series Cs of 1.97 pF, a 4.85 GHz tank (Lx 0.49 nH, Cx 2.2 pF) that blocks H2, a 2.0 nH match coil Lm with C3 across it (a 7.35 GHz tank that blocks H3 over the whole MIM spread), and a 4.73 GHz series Lt-Ct trap as the match's shunt arm; the two 2f0 resonators are staggered to cover the band's second harmonic at both ends of the MIM spread |
| `coil` | SPICE | A B | every coil: L with a DC resistance of w0 L / 30 and a Q of exactly 10 at 2.4 GHz |
| `hinge_e` | SPICE | RFIN RFOUT VDD VDDD VDDIO IREF EN PC[3] PC[2] PC[1] PC[0] VSS | top level; VDDD is the driver's own pin on the PA rail |

EN and PC are 1.2 V logic inputs. IREF is the chip reference's 10 uA, sunk by the macro. The
benches hold EN high at code 15 except where they step through the other modes.

## Results

The table below is from the sign-off run of 2026-12-25 at commit 0101ee5 (`signoff run
signoff/hinge_e.toml --release`, 22 min on 8 cores beside scratch runs), with
pa_driver, pa_cascode and pa_bias simulated from the project's extraction of their
drawn layouts and pa_resonator, pa_load and the coils from their schematics. Every figure is for
VDD, VDDD and VDDIO held at the macro's pins by ideal sources, so decouple VDDD at its pins,
because the macro has no decoupling on it. The netlist column
is signoff's own label, which reads schematic whenever any block of a run is a schematic; the
run folders' `netlists/` hold the three extracted blocks. It was generated by `tclsh
doc/results_table.tcl RUN/spec/values.csv`. The specification's limits are in
`signoff/hinge_e.limits.toml`, and the project's own rows (idle state, bias settling, VG settled
under drive, the load's H2 rejection, window settling, the driver's standby state, and the rows
`band_*` at the top of the band, 2.4835 GHz, in the corner's column) in `signoff/hinge_e.toml`.

| row | unit | tt | ss_hot | ss_cold | ss_cold_bcs | ff_cold | ff_cold_wcs | 10 samples at tt | netlist |
|---|---|---|---|---|---|---|---|---|---|
| pout | dBm | 11.86 | 10.02 | 10.7 | 10.14 | 13.09 | 13.4 |  | schematic |
| pout_mismatch | dBm |  |  |  |  |  |  | 11.8 to 11.91 | schematic |
| function_tt | dBm | 11.86 |  |  |  |  |  |  | schematic |
| pae | % | 36.77 | 28.36 | 34.86 | 35.78 | 41.76 | 39.68 |  | schematic |
| pae_mismatch | % |  |  |  |  |  |  | 36.65 to 36.99 | schematic |
| vgs_lv | V | 1.313 | 1.226 | 1.207 | 1.196 | 1.415 | 1.43 |  | schematic |
| vgd_lv | V | 1.313 | 1.226 | 1.207 | 1.196 | 1.415 | 1.43 |  | schematic |
| vgs_hv | V | 1.809 | 2.051 | 1.868 | 1.743 | 1.598 | 1.726 |  | schematic |
| vgd_hv | V | 2.374 | 2.158 | 2.158 | 2.159 | 2.59 | 2.59 |  | schematic |
| zvs | % | 74.52 |  |  |  |  |  |  | schematic |
| h2 | dBc | -38.62 | -37.21 | -48.62 | -60.64 | -34.22 | -34.48 |  | schematic |
| h3 | dBc | -39.58 | -39.29 | -34.53 | -33.04 | -38.46 | -37.62 |  | schematic |
| rollett_k |  | 5.395e+09 | 2.758e+08 | 1.636e+10 | 1.264e+10 | 6.981e+09 | 5.423e+09 |  | schematic |
| delta |  | 0.8432 | 0.5763 | 0.82 | 0.8666 | 0.8675 | 0.8211 |  | schematic |
| psupply | mW | 38.98 |  |  |  |  |  |  | schematic |
| selfbias_pm | deg | 78.97 | 81.29 | 77.68 | 77.28 | 80.5 | 83.32 |  | schematic |
| selfbias_startup | ns | 243.5 | 250.8 | 276.4 | 208.3 | 208.3 | 238.4 |  | schematic |
| model_pout | dB | 0.07698 |  |  |  |  |  |  | schematic |
| logic_bench |  | 0 |  |  |  |  |  |  | configured |
| logic_reset |  | 0 |  |  |  |  |  |  | configured |
| flow_violations |  | 0 |  |  |  |  |  |  | configured |
| setup_slow | ns | 48.33 |  |  |  |  |  |  | configured |
| hold_slow | ns | 0.3724 |  |  |  |  |  |  | configured |
| setup_fast | ns | 49.25 |  |  |  |  |  |  | configured |
| hold_fast | ns | 0.0927 |  |  |  |  |  |  | configured |
| pae_stretch | % | 36.77 |  |  |  |  |  |  | schematic |
| pout_at_tt | dBm | 11.86 |  |  |  |  |  |  | schematic |
| pout_at_ss_hot | dBm |  | 10.02 |  |  |  |  |  | schematic |
| pout_at_ss_cold | dBm |  |  | 10.7 |  |  |  |  | schematic |
| pout_at_ff_cold | dBm |  |  |  |  | 13.09 |  |  | schematic |
| idle_gsw | V | 5.271e-08 | 5.373e-07 | 1.559e-09 | 7.744e-08 | 1.029e-07 | 1.267e-07 |  | schematic |
| idle_vdd | uA | 0.03391 | 0.2351 | -0.0009585 | 0.01456 | 0.018 | 0.02273 |  | schematic |
| idle_gsw_mismatch | V |  |  |  |  |  |  | 4.765e-08 to 5.888e-08 | schematic |
| vg_settle | ns | 1066 | 1371 | 1213 | 904 | 836.8 | 1134 |  | schematic |
| vg_off | V | 0.0004429 | 0.001274 | 0.0004197 | 0.000404 | 0.0001926 | 0.0001979 |  | schematic |
| settled_window | dB | -0.0007224 |  |  |  |  |  |  | schematic |
| vg_settled | mV | 0.9952 | 0.6785 | 0.6902 | 0.6811 | 1.027 | 1.397 |  | schematic |
| load_h2 | dB | -21.09 | -17.76 | -17.79 | -20.03 | -20.03 | -17.79 |  | schematic |
| standby_vgs_lv | V | 1.316 | 1.228 | 1.212 | 1.189 | 1.404 | 1.423 |  | schematic |
| standby_vgd_lv | V | 1.316 | 1.228 | 1.212 | 1.189 | 1.404 | 1.423 |  | schematic |
| standby_vgs_hv | V | 1.727 | 1.953 | 1.788 | 1.667 | 1.523 | 1.643 |  | schematic |
| standby_vgd_hv | V | 2.373 | 2.157 | 2.157 | 2.157 | 2.588 | 2.588 |  | schematic |
| standby_gsw_high | ns | 0.2248 | 0.2388 | 0.2421 | 0.2342 | 0.2198 | 0.223 |  | schematic |
| standby_vddd_drive | uA | 4.355 | 6.469 | 5.511 | 2.83 | 2.636 | 7.321 |  | schematic |
| standby_vddd_idle | uA | 0.008638 | 0.05358 | 0.000309 | 0.000309 | 0.01357 | 0.01357 |  | schematic |
| standby_en_to_drive | ns | 189.7 | 238.9 | 233.5 | 160.6 | 154.6 | 224.2 |  | schematic |
| band_pout | dBm | 11.89 | 10.04 | 10.83 | 10.34 | 13.13 | 13.43 |  | schematic |
| band_pae | % | 35.44 | 27.2 | 33.92 | 35.49 | 40.77 | 38.39 |  | schematic |
| band_h2 | dBc | -36.37 | -33.9 | -41.6 | -52.01 | -36.33 | -31.27 |  | schematic |
| band_h3 | dBc | -39.34 | -38.8 | -33.78 | -34.55 | -39.69 | -36.15 |  | schematic |
| band_vgs_lv | V | 1.306 | 1.168 | 1.169 | 1.161 | 1.393 | 1.404 |  | schematic |
| band_vgd_lv | V | 1.246 | 1.143 | 1.145 | 1.14 | 1.392 | 1.403 |  | schematic |
| band_vgs_hv | V | 1.742 | 1.968 | 1.799 | 1.677 | 1.536 | 1.663 |  | schematic |
| band_vgd_hv | V | 1.794 | 1.974 | 1.85 | 1.716 | 1.946 | 1.739 |  | schematic |
| band_vg_settled | mV | 1.287 | 0.7425 | 1.172 | 1.189 | 1.071 | 1.452 |  | schematic |
| model_m2_ron | ohm | 3.329 |  |  |  |  |  |  | schematic |

The amplifier delivers 10.02 to 13.40 dBm over the corners at 2.4 GHz and 10.04 to 13.43 dBm at
2.4835 GHz, and 11.80 to 11.91 dBm over the ten samples. PAE is 28.4 % at ss_hot at 2.4 GHz and
27.2 % at 2.4835 GHz, and 33.9 % or more at every other corner, at both band edges and in every
sample. Every oxide, harmonic, stability and start-up row is met on the extracted core, at
2.4 GHz and at the top of the band, ss_cold_bcs and ff_cold_wcs included (H3 -33.0 dBc at
ss_cold_bcs, H2 -31.3 dBc at ff_cold_wcs at 2.4835 GHz). M2's gate-to-drain voltage peaks at
2.59 V at ff_cold and ff_cold_wcs, with the drive stopped abruptly near the source's negative
peak, where the driver's on-time limit cuts the last switch-gate pulse. VG is within 1.5 mV of
its settled value under drive when the figures are taken. With EN low and the drive on, the
driver holds the switch gate low, draws 7.3 uA from VDDD at most and keeps every sg13_lv device
at 1.43 V or less through a supply ramp, EN rising and a 10 ns EN drop. It starts switching 155
to 239 ns after EN rises, and no switch-gate pulse with VG up is longer than 0.25 ns. The model
matches the transistors' output power within 0.08 dB at tt, the logic bench and reset test find
no failure, and pa_ctrl routes with no violation and positive slack. One row is open, the
zero-voltage switching at tt (74.5 % of the drain peak), which the locked limits mark out of
reach with its three records, and `signoff/pending` lists with its analysis in `doc/notes/`. The
stretch rows are missed: PAE at tt is 36.8 % against 40 %, and the output power spreads 3.07 dB
against 3 dB.
The Rollett K figures are very large because, with no drive, the driver parks the switch off
and the amplifier has almost no forward gain.

The on-time limit costs output power at the slow corners, because its replica and wiring load
the first stage's output. Against the driver without it, the scratch runs of the note on the
drive stopping near its negative peak (extracted core, 2.4 GHz) give 10.15 against 10.28 dBm at ss_cold_bcs and 10.03
against 10.12 dBm at ss_hot.

The resonator at the switch gate took the driver from 6.4 to 2.5 mW at ss_hot, which is what
first brought PAE there over the limit at 2.4 GHz (23.3 % before). Across the band PAE at ss_hot
then fell from 26.1 % to 24.9 %, because the charge that M2 pulls into `mid` while M1 is off,
and that M1 dumps at every turn-on, costs more at a higher carrier. The 0.75 pF capacitor at
`mid` was removed, which the stress at every corner allowed, and the load's tanks were moved
for the band (note on PAE over the band). The match coil was then raised to 2.0 nH, so that the
3f0 tank blocks H3 over the whole MIM spread (note on H3 with best-case passives). At ss_hot and
2.4 GHz the loss now splits into M2 8.6 mW, M1 6.5 mW, feed coil 2.4 mW, the other coils
2.8 mW, driver 2.5 mW and bias 0.35 mW, against 10.3 mW into the load (same run). A resonator at `mid` would give more still, but `mid`
then overshoots M1's rating when the drive stops, so it was not adopted (note on the resonator
at `mid`).

`make crossings` ran every block's shortest bench at the crossings that the corners leave out,
slow devices at 1.3 V and -40 C against best-case passives among them, on the circuits of commit
0101ee5 with the three drawn blocks extracted (`doc/crossings.md`, 2026-12-25, 1611 s with two
ngspice processes beside other runs). Every row is met there. The highest H3 is -34.0 dBc
(ss_cold with 3 dB of overdrive at the band top), the highest H2 -32.5 dBc (ff_hot_res_wcs),
the highest sg13_lv figure 1.468 V and M2's gate-to-drain peak 2.60 V, both with 3 dB of
overdrive at ff_cold. The drain waveforms at tt are in `doc/plots/pa_waveforms_tt.png` (sign-off run
above), and the layouts in `doc/plots/pa_driver.png`, `doc/plots/pa_cascode.png` and
`doc/plots/pa_bias.png`.

## Power control

`pa_ctrl` (`rtl/pa_ctrl.sv`) drives EN and the bias code PC of `pa_bias`. It runs from the
chip's 16 MHz system clock on the 1.2 V logic supply, and EN and PC come straight from its
registers, so no glitch reaches the analog pins. When EN_REQ rises, EN rises on the next
clock, and PC then steps one code per tick up to PC_SET. A change of PC_SET while enabled is
followed the same way. When EN_REQ falls, PC steps down to 0 one code per tick, and EN falls
one tick after PC reaches 0. A new request during the ramp down turns the ramp around
without dropping EN.

A tick is 32 clock cycles (2.0 us), and every change of EN or PC starts a new one, so VG is
given at least 2.0 us after EN rises and after each code step. That covers the 2000 ns
bound of the `vg_settle` row, against 836 to 1371 ns measured over the corners in the
sign-off run of 2026-12-25 at commit 4107996 (extracted pa_bias). If you clock pa_ctrl at another frequency,
set its parameter TICK_CYCLES to at least 2.0 us of cycles (64 at 32 MHz).

| port | direction | function |
|---|---|---|
| CLK | in | 16 MHz system clock |
| RST_N | in | reset, asserted low asynchronously and released through a two-register synchroniser |
| EN_REQ | in | power request, from a register clocked by CLK |
| PC_SET[3:0] | in | requested code, from a register clocked by CLK |
| EN | out | bias enable, registered |
| PC[3:0] | out | bias code, registered |

EN_REQ and PC_SET are sampled without a synchroniser, so they must come from CLK's own
domain. RST_N low clears EN and PC at once, without a ramp down, and pa_bias then pulls VG
to 0 V as it does with EN low.

| sequence | clock cycles | time at 16 MHz |
|---|---|---|
| EN_REQ rises to EN high | 1 | 62.5 ns |
| EN high to the first code | 32 | 2.0 us |
| EN_REQ rises to code 15 | 481 | 30.06 us |
| EN_REQ falls at code 15, held a tick or more, to EN low | 481 | 30.06 us |

A ramp from 0 to 15 and back therefore takes about 60 us. The ramp times are those printed
by the testbench below.

### Logic bench

`make logic` runs the `logic` bench (`benches/logic.tcl`), which compiles the RTL with
`iverilog -g2012` and runs two benches in Icarus. `rtl/pa_ctrl_tb.sv` models VG as settling
2000 ns after every change of EN or PC, and compares EN and PC every cycle with a reference
model of the ramp. It counts a failure whenever PC moves with EN low or before VG has
settled, moves by more than one code, misses PC_SET, or is not 0 when EN falls. It runs a
ramp up, changes of PC_SET, a release, a new request during the ramp down, a reset in the
middle of a ramp and 300 random requests with a fixed seed (1223). `rtl/pa_ctrl_reset_tb.sv`
asserts RST_N with the clock stopped and the inputs unknown, clocks it in reset and then
releases it, and counts the output bits that are ever X or Z. It exits non-zero on any.

The planted fault `tests/faults/pa_ctrl_short_wait.patch` makes each step one cycle early,
and the `logic_bench` row must fail with it.

### Flow

`make flow` runs the `flow` bench (`flow/flow.tcl`). It takes pa_ctrl through the stock
OpenROAD flow of IHP SG13G2 up to detailed routing in `build/flow` on two cores, with the
slow and fast standard-cell corners both repaired. It then times the routed design at each
corner alone, with its wires extracted by OpenRCX and a 5 % derate, and prints the
violations of the last detailed-route iteration and the worst slacks. The whole bench takes
about a minute. The flow's `make lvs` fails as installed, so the script leaves LVS out and
pa_ctrl has no LVS check. It stops after routing and streams no GDS.

| figure | value | row |
|---|---|---|
| detailed-route violations | 0 | `flow_violations` |
| worst setup slack, slow (1.08 V, 125 C) | 48.33 ns | `setup_slow` |
| worst hold slack, slow | 0.372 ns | `hold_slow` |
| worst setup slack, fast (1.32 V, -40 C) | 49.25 ns | `setup_fast` |
| worst hold slack, fast | 0.093 ns | `hold_fast` |
| logic bench failures | 0 | `logic_bench` |
| unknown output bits after reset | 0 | `logic_reset` |

The flow figures are from the `flow` bench of the sign-off run of 2026-12-25 at commit
4107996 on the routed pa_ctrl (98 cells after synthesis), and the logic figures from its
`logic` bench on the RTL. Both hold
figures include the constraint's 0.1 ns of clock uncertainty. The worst hold path at the
fast corner is the removal check of the tick counter's reset, and at the slow corner a
register-to-register path of the same counter.

`rtl/pa_ctrl_cosim.sv` packs the ports into one input vector {CLK, RST_N, EN_REQ,
PC_SET[3:0]} and one output vector {EN, PC[3:0]}, so that pa_ctrl can run inside ngspice
through `d_cosim` (`simulation="ivlng"`). List the bits in the instance's brackets in that
order, most significant first. A scratch deck in ngspice 45 (2026-12-23, PC_SET at 12) put EN
one clock after the request, code 1 at 2.0 us and code 8 at 16.0 us after EN, as the
testbench does. That deck is not kept. `make cosim-record` runs pa_ctrl in the same way with
the amplifier on the model, outside CI (Model and records below).

## Model and records

`model/pa_switch.va` is a Verilog-A model of pa_cascode for OpenVAF, with the same ports (D G
VG VSS). M2 runs from D to an inner node `mid` and M1 from `mid` to VSS, each with an
on-conductance that rises with its gate overdrive and a saturation current, so the model
limits its current where M2's saturation current falls under the class-E peak at low VG. The
drain and `mid` each carry a capacitance. The model is continuous-time only. `make model`
compiles it into `build/model/pa_switch.osdi`.

The `model` bench (`model/model_bench.tcl`) fits the parameters at the corner being run from
block simulations of the extracted pa_cascode (on-resistance against VG and VDD, saturation
current against VG and VDD, drain and `mid` charge on a drain ramp with the switch off), and
then runs the whole amplifier for 40 ns once with the transistors and once with the model. It
prints the absolute error of the output power at code 15 (`pout_error_db`, held to 0.5 dB at
tt by the `model_pout` row), the same at code 8 as a record (`pout_error_low_db`), and the
fit's own figures. The project row `model_m2_ron` holds the fit's M2 on-resistance, taken at the
corner's VG, to the cascode's own 6 ohm budget, and the planted fault `tests/faults/pa_cascode_m2_half.patch`
(M2 drawn and netlisted with half its fingers) must fail it. In the sign-off run of 2026-12-25
at commit 0101ee5 (extracted driver, cascode and bias) the model read 11.73 dBm against
11.81 dBm on transistors at code 15 (0.08 dB) and 9.74 against 9.41 dBm at code 8 (0.33 dB),
its PAE at code 15 was 3.5 points under the transistors', and M2's fitted on-resistance was
3.33 ohm at VG 1.809 V. The notes
`doc/notes/model-*.md` give the fit and the errors.

The records too long for CI run outside it, through `records/hinge_e_records.toml` and the
deck `benches/pa_record.sp`, and through `records/hinge_e_transitions.toml` and
`benches/pa_transitions.sp`. After the match coil went to 2.0 nH the crossings, the band
record, the code, supply and VSWR records of the transistors, the model records, the
transitions record and the d_cosim record were rerun on 2026-12-25 at commit db37b07 (the
circuits of the sign-off run at 4107996, with the fifth corner in the record scripts), with
pa_driver, pa_cascode and pa_bias extracted (the model records and the d_cosim record on the
model, with the driver and bias extracted). The band and transitions records and the
crossings were rerun on 2026-12-25 on the circuits of commit 0101ee5, with the driver's on-time
limit and the sixth corner; the others were not rerun after that change. In the deck
`pa_record.sp` the 2:1 VSWR is 100 ohms behind a 50 ohm line of (8 +
phase_step)/16 of a wavelength. Their tables are in `doc/records/` and `doc/records.md`. The
scripts that run, collect and plot the records, and the crossing runs, are in `records/` beside
the two configurations, and they write their pages and plots into `doc/`.

| target | record |
|---|---|
| `make records` | the model at tt: every code, VDD from 1.1 to 1.3 V, and the 2:1 VSWR at eight phases |
| `make vswr-stress` | transistors (extracted core) into the 2:1 VSWR at eight phases, at tt and ff_cold, with the stress scan |
| `make transistor-records` | transistors at tt: every code, and VDD from 1.1 to 1.3 V |
| `make cosim-record` | the amplifier on the model with `pa_ctrl` in ngspice through `d_cosim`, ramping to code 2 and back with the drive on |
| `make records-table`, `make record-plots` | `doc/records.md` and the plots of the records |
| `make transitions-record` | transistors (extracted core) at every corner through EN rising at code 15 and code steps 15 to 8 and 8 to 15, 1.6 us each with the drive on, with the stress scan, into `doc/records/transitions.md` (run of 2026-12-25 on the circuits of commit 0101ee5, with the drawn blocks extracted, 86 minutes on 6 cores beside the CI run); every rating met at every corner, sg13_lv at 1.43 V at most, `mid` at 1.34 V at most |
| `make band-record` | transistors (extracted core) with the `band` bench at every corner at 2.400, 2.42, 2.44, 2.46 and 2.4835 GHz, into `doc/records/band.csv`, `doc/records/band.md` and `doc/plots/band.png` (`records/band_record.tcl`) |

Into the 2:1 VSWR no oxide rating is exceeded at any phase. The highest figure is M2's
gate-to-drain voltage, 2.83 V against 3.3 V, at ff_cold with the reflection at -270 degrees
(`make vswr-stress` of 2026-12-25 at commit db37b07, extracted core, note on VSWR stress). It
was 2.76 V with the 1.33 nH match coil. The d_cosim record
(`doc/records/cosim.md`, 2026-12-25) shows pa_ctrl stepping PC once a tick to code 2 and back,
with EN falling one tick after code 0, and VG settling at code 2 within 1.5 us.

## Getting started

You need the tools of this machine (ngspice 45, xschem, tclsh with tcllib, Python 3) and the
IHP SG13G2 kit under `$PDK_ROOT`, with Magic and KLayout's Python module in `$PYTHON_EXE`. Two
commands set up and run the main job, which draws the core into `build/gds/`, netlists the cells
from xschem into `build/` and runs the `pa` bench at tt on the extracted core:

```
bash .ci/setup
make
```

`make test` runs all that CI runs: the netlists, the project's extraction of the drawn core,
`signoff run` of every configuration in `signoff/`, whole, and the project's tests (`tclsh
tests/run.tcl`). `.ci/run` in a fresh clone at commit 8bf0eff, pinned to two cores (`CI=true
taskset -c 0,1 bash .ci/run`), took 61 min 51 s on 2026-12-25 and exited 0, with hinge_e
SIGNOFF OPEN (only the turn-on row; its spec step 3377 s with six corners), pa_bias,
pa_cascode and pa_driver SIGNOFF PASS and 212 tests passed. The other six cores ran the
crossings and the transitions record at the same time.
Most of it is in the 16 `pa` runs (six corners and ten samples), the six `standby` runs and
the six `band` runs, beside the `model` bench and its planted fault and the `flow` bench
(about a minute). Its figures, put through `doc/results_table.tcl` and compared with the table
above, equal it in every cell but these: the turn-on voltage (74.5243 against 74.5242 %), H2 at
tt, ss_cold and ff_cold (-38.63, -48.64 and -34.23 against -38.62, -48.62 and -34.22 dBc), H3 at
ff_cold (-38.45 against -38.46 dBc), H2 at 2.4835 GHz at tt (-36.36 against -36.37 dBc), the
model's error (0.07682 against 0.07698 dB), the settled window (-0.00067 against -0.00072 dB)
and VG's distance from its settled value at tt, ss_cold, ff_cold and ff_cold_wcs (0.9947,
0.6858, 1.014 and 1.395 against 0.9952, 0.6902, 1.027 and 1.397 mV) and at 2.4835 GHz at tt
and ff_cold_wcs (1.292 and 1.466 against 1.287 and 1.452 mV). The two runs had the same decks
and circuits (0101ee5 and 8bf0eff differ in docs and records), and the differences were not
traced further.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
It runs the benches at the corners of `signoff/hinge_e.limits.toml` and a 10-sample
fixed-seed mismatch run at tt, and holds every figure to its limit. Only a run whose last line
is SIGNOFF PASS is signed off. While items of `signoff/pending` are open, its last line is
SIGNOFF OPEN. To run one bench at one corner while you work:

```
signoff sim signoff/hinge_e.toml pa --corner tt --samples 0
```

| bench | deck | figures |
|---|---|---|
| `pa` | `benches/pa.sp` (it runs `benches/pa_probes.tcl` for its save list), then `benches/pa_post.tcl --settle` | output power, harmonics, on-time of GSW, VG's settled value and distance from it, available input power, supply, driver and bias power, PAE, drain efficiency, turn-on voltage, drain peak, the loss of each coil (`loss_choke_mw`, `loss_match_mw`, `loss_trap_mw`, `loss_input_mw`), the stage's loss from the VDD balance (`loss_stage_mw`), its split from the channel currents (`loss_m1_mw`, `loss_m2_mw`) with the balance's residue (`loss_residue_mw`), and peak \|Vgs\| and \|Vgd\| of every sg13_lv and sg13_hv device over every mode |
| `band` | `benches/band.sp`, then `benches/pa_post.tcl --settle --f0` | the full-power case of the `pa` deck (drive start from the operating point, VG preset, full run) with the carrier `f0` as a parameter, measured at that carrier: output power, harmonics, PAE, the loss split, VG's distance from its settled value and the stress of both runs. Its rows set 2.4835 GHz, and one run takes about 2 minutes on one core |
| `kstab` | `benches/kstab.sp`, then `benches/kstab_post.py` | least Rollett K and largest \|Delta\| from 1 to 6 GHz (scikit-rf) |
| `fbloop` | `benches/fbloop.sp` | phase margin of the first stage's feedback loop |
| `startup` | `benches/startup.sp` | settling of the self-biased stage after VDDD ramps up |
| `standby` | `benches/standby.sp`, then `benches/standby_post.tcl` | VDD and VDDD ramped over 100 ns from the unpowered state with EN low and the drive on, then EN rising; EN low for 10 ns from full drive with VG up; EN low without drive. Peak \|Vgs\| and \|Vgd\| of every device over the three runs, the longest GSW pulse while VG is above 0.5 V, the time from EN rising to the first GSW pulse, and VDDD's current with EN low, with and without drive |
| `bias` | `benches/bias.sp` | VG at codes 15 and 8, VG with EN low, VG settling, bias power |
| `load` | `benches/pa_load.sp` | transfer from the drain to the load at 2f0 and 3f0 against f0, the drain impedance at f0, 2f0 and 3f0, and the series branch at f0; the load's planted fault is aimed at its `load_h2` row |
| `ron` | `benches/pa_cascode_ron.sp` (`signoff/pa_cascode.toml`) | on-resistance of M1, M2 and the pair at 20 mA, drain capacitance with the switch off |
| `vg` | `benches/pa_bias_vg.sp` (`signoff/pa_bias.toml`) | VG at codes 15 and 8 from operating points |
| `ontime` | `benches/pa_driver_ontime.sp` (`signoff/pa_driver.toml`) | on-time of GSW with 0 dBm from 50 ohm through Lg into the gate resonator and a copy of M1's gate |
| `model` | command `model/model_bench.tcl` | fit of `pa_switch` from pa_cascode runs (`ron_ohm`, `m2_ron_ohm`, `isat_ma`, `cdrain_pf` and others), and the amplifier with transistors and with the model at codes 15 and 8 (`pout_error_db`, `pout_error_low_db`) |
| `logic` | command `benches/logic.tcl` | failures of the self-checking testbench and unknown outputs after reset (Icarus) |
| `flow` | command `flow/flow.tcl` | detailed-route violations, and setup and hold slack at the slow and fast corners with a 5 % derate |

The `pa` deck first drives the amplifier for 60 ns from its operating point (the drive's
start), then presets VG by `.ic` above its operating value by the drop that the start gave, and
drives it again for 60 ns. The figures are taken over the last 10 whole periods of that run,
and the change from the 10 periods before is printed as `pout_change_db`. `pa_post.tcl
--settle` finds VG's settled value from both runs and prints its distance from VG over the
measured window (note on VG settling). The periods are those of `--f0` (2.4 GHz unless
set), and pa_post fails when the drive `v(rfsource)` holds less than 99 % of its mean
square at that frequency over the measured window, so a run read at another carrier gives
no figure. The same run then stops the drive abruptly 0.82 of a period after a rising zero
crossing, where the source's EMF steps up from near its negative peak and M2's gate-to-drain
voltage is highest (note on the drive stopping near its negative peak), and restarts it 10 ns
later from the state that the stop left. Further runs of 20 ns
stop the drive over 2 ns and drop EN with the drive on, and the deck then steps EN without
drive, drives the amplifier in standby, at codes 0, 4, 8 and 12, with IREF absent and with
VDDIO absent, and brings up VDDIO alone. Each of those starts from its own operating point. The
stress figures are the peaks over all of these runs from t = 0, over every device found in the
netlist that was simulated, with the source of each device taken at each instant as its
diffusion at the lower (NMOS) or higher (PMOS) potential. The drive is the deck's parameter
`pin_dbm` (0 dBm unless set, `--at pin_dbm=3` for 3 dB of overdrive), and PAE counts the power
that the source makes available. The deck saves only device terminals and loss probes. With the three
drawn blocks extracted, a `pa` run at tt took 4 min 6 s, a `standby` run 6 min 0 s and a `band`
run 1 min 45 s, each on one core of a machine with all eight cores busy (sign-off run of
2026-12-25 at 4107996, from the file times of the run folders). The
`standby` ramp and toggle runs take a 5 ps step, since the drive is on
throughout, and the run without drive a 0.1 ns step.

The benches simulate the drawn blocks from `make pex` (`layout/extract.tcl`), which extracts
the GDS with Magic and writes the parallel fingers of each device as one instance with `m`,
every MOS marked `pre_layout=0` as signoff marks Magic's own netlist. signoff checks it against
the schematic through `extracted` in `signoff/hinge_e.toml`. The note on the merged extraction
compares it with Magic's finger-by-finger netlist (12.3984 against 12.3977 dBm at tt, 1.8
against 14.6 minutes).

The drawn blocks have configurations of their own of kind analog, `signoff/pa_driver.toml`,
`signoff/pa_cascode.toml` and `signoff/pa_bias.toml`, each with zero DRC errors in the kit's
KLayout decks, an LVS match and one row on the block alone (the on-time of GSW, M2's
on-resistance, and VG at code 15). pa_driver and pa_cascode each have a planted layout fault
that LVS must catch, and pa_bias has none. `make layout` draws all three
into `build/gds/` (Magic, then `layout/add_extblock.py`, which adds the EXTBlock layer that
Magic leaves off rppd), and `make layout-plots` redraws `doc/plots/pa_driver.png`,
`doc/plots/pa_cascode.png` and `doc/plots/pa_bias.png`. `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges that the corners leave out, and
writes `doc/crossings.md`.

## Repository layout

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and their symbols |
| `layout/` | Magic Tcl scripts of the drawn core, and the EXTBlock fix-up |
| `spice/` | the top level `hinge_e` and the coil model |
| `benches/` | ngspice decks and the scripts that measure their runs |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | known-answer tests of the measurements and the coil model, with `cases/` for their inputs and `faults/` for the planted faults |
| `model/` | the Verilog-A model `pa_switch`, its fit, the model bench, and the decks that the model and d_cosim runs use |
| `rtl/` | `pa_ctrl` and its Icarus testbenches |
| `flow/` | the stock OpenROAD flow script of `pa_ctrl` and its constraints |
| `records/` | the configurations of the record runs outside CI, and the scripts that run, collect and plot the records and the crossings |
| `doc/` | the datasheet, the design review, design notes, the record pages and tables, plots, and the scripts that make the datasheet, the results table and the amplifier and layout plots |

## Open items

`signoff/pending` lists every row that is not met. One row of the specification is open, the
zero-voltage switching at tt (74.5 % of the drain peak at turn-on in the run below), with its
best figure. The locked limits mark it out of reach with its three records (the searches with an
ideal gate pulse, the design from the finite-feed equations, and the feed and load of the
adopted design), and the note on zero-voltage switching gives the analysis. Every band row is
met at the six corners of the run below. `signoff run signoff/hinge_e.toml --release` (run of
2026-12-25 at commit 0101ee5) ended with these lines, with nothing failed:

```
OPEN  spec         50 of 51 items passed, 1172 s
        fail zvs: 74.5242 % (at most 15) at tt [open: ...]
PASS  faults       3 of 3 items passed, 130 s
SIGNOFF OPEN hinge_e (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

One budget of the design is missed while every row holds: the worst sg13_lv figure is 1.43 V at
ff_cold_wcs against 1.4 V (design review, row B3). H3 meets its -32 dBc budget at every corner of
the run above and at every crossing (-33.0 dBc at ss_cold_bcs at most).

The datasheet, `doc/datasheet.md`, states the open row and the limits of the IP as a user guide.
