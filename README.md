# WIGSA

WIGSA is a current-sense instrumentation amplifier hard macro on IHP SG13G2 for a power-management chip.
It reads the drop across a rail sense resistor (+-50 mV at a common mode of 0.8 to 1.4 V) and gives the
monitor ADC a single-ended output of gain 20 V/V about the 1.65 V REF pin. Two more gain codes give 50
and 100 V/V for smaller drops. It runs from 3.0 to 3.6 V on
sg13_hv devices over -40 to 125 C, and a sequencer in the 1.2 V logic domain wakes it up.

The amplifier is the three-op-amp instrumentation amplifier. The gain resistor Ra floats between the two
input buffers, so the first stage passes common mode at unity gain whatever Ra is. Ra, Rb1 and Rb2 are
one string of 50 equal rppd units from V1 to V2, and switches join each buffer's inverting input to the
tap of the selected code. The first stage gives 10, 25 or 50 V/V and the difference stage 2 V/V, so the
difference stage's resistor mismatch is divided by at least 10 when it is referred to the input.

```
            wigsa_stage1                                           wigsa_diffamp
      +-------------------------------------------+         +------------------------------+
INP --|chopper -- IN1 -- + A1 --------------+-- V1 |-- R3 ---|-- P --+-- R4 -- REFB         |
      |   X             - N1 --+-- Cl1 to V1 |      |         |      + A3 ---+--------------|-- OUT (5 pF)
      |   X         switch to tap 22/24      |      |         |      - M ----+-- R2 --+     |
      |   X              50-unit string, V1 to V2   |         |        |              |     |
      |   X         switch to tap 27/26/25   |      |         |        +--------------+     |
      |   X             - N2 --+-- Cl2 to V2 |      |         |        R1                   |
INN --|chopper -- IN2 -- + A2 --------------+-- V2 |---------|--------+                    |
      +-------------------------------------------+         +------------------------------+
REF --- wigsa_refbuf: 110 kOhm with 2 pF to VSS, then A4 (unity) --- REFB
IBIAS --- wigsa_bias: mirrors IB1..IB4, power-down, clamp gates, level shifters, gain decoder, chopper drive
CLK, RST_N, PD, GAIN, CHOP_EN --- wigsa_seq (1.2 V) --- BIAS_EN, CLAMP, GAIN_SEL, PHASE (to CHOP), READY
```

OUT = REF + 2 (V1 - V2) = REF + 2 (50/n) (INP - INN), where n is the number of string units between
the two selected taps (5, 2 or 1). While CLAMP is high, OUT is held at the REF pin and A3 is
off. REFB is tied to REF only while the bias is off. A chopper of four NMOS switches ahead of the
buffers passes INP to A1 and INN to A2 in the direct phase, and crosses them while CHOP is high, so
that chopped readings can remove every offset (see Chopped readings).

## Pins

The analog macro is the cell wigsa_amp. The sequencer (wigsa_seq) sits beside it in the 1.2 V logic
domain and drives its BIAS_EN, CLAMP, GAIN_SEL and CHOP inputs.

| Port | Cell | Direction | Domain | Level | Use |
|---|---|---|---|---|---|
| VDDA | wigsa_amp | supply | analog | 3.0 to 3.6 V | analog supply |
| VSS | wigsa_amp | ground | both | 0 V | the one ground, also the substrate |
| DVDD | wigsa_amp | supply | logic | 1.08 to 1.32 V | level-shifter inputs and the VDDA_OK flag |
| INP, INN | wigsa_amp | input | analog | 0.8 to 1.4 V common mode, +-50 mV | shunt sense, gates only |
| REF | wigsa_amp | input | analog | 1.65 V | output reference, see below |
| OUT | wigsa_amp | output | analog | 0.65 to 2.65 V | to the monitor ADC, up to 5 pF |
| IBIAS | wigsa_amp | input | analog | 10 uA into the pin | reference current |
| GAIN_SEL1, GAIN_SEL0 | wigsa_amp | input | logic | DVDD | from wigsa_seq, the synchronised gain code |
| BIAS_EN | wigsa_amp | input | logic | DVDD | from wigsa_seq, high wakes the bias |
| CLAMP | wigsa_amp | input | logic | DVDD | from wigsa_seq, high holds OUT at REF and A3 off |
| CHOP | wigsa_amp | input | logic | DVDD | from wigsa_seq's PHASE, high crosses the inputs |
| VDDA_OK | wigsa_amp | output | logic | DVDD | to wigsa_seq, high once VDDA is up |
| CLK | wigsa_seq | input | logic | DVDD | 10 MHz |
| RST_N | wigsa_seq | input | logic | DVDD | asynchronous reset, active low |
| PD | wigsa_seq | input | logic | DVDD | power-down request, active high |
| GAIN[1:0] | wigsa_seq | input | logic | DVDD | gain code, see below |
| CHOP_EN | wigsa_seq | input | logic | DVDD | chopped readings while high |
| READY | wigsa_seq | output | logic | DVDD | high when OUT is valid |
| PHASE | wigsa_seq | output | logic | DVDD | chopper phase, high while the inputs are crossed, to CHOP and to your ADC |

### Gain codes

| GAIN | Gain | First stage | Rb1, Ra, Rb2 (units) | N1 tap | N2 tap | Full scale at the input |
|---|---|---|---|---|---|---|
| 00 (and 11) | 20 V/V | 10 | 22, 5, 23 | 22 | 27 | +-50 mV |
| 01 | 50 V/V | 25 | 24, 2, 24 | 24 | 26 | +-20 mV |
| 10 | 100 V/V | 50 | 24, 1, 25 | 24 | 25 | +-10 mV |

Every code gives 1 V at OUT, about REF, for a full-scale input. GAIN passes its own synchroniser in
wigsa_seq. In OFF and WAKE a new code is taken at once. In SETTLE or ON a new code drops READY, moves
GAIN_SEL on the same clock edge and starts the SETTLE count again, so READY is low before any switch
moves and rises only when OUT has settled at the new gain. While DVDD is absent the macro falls back
to code 00.

The input offset is multiplied by the gain. Its mean and sigma at each code and corner are in the
results below. At code 10 the sigma at ff_hot is 0.36 mV, so a 3 sigma sample moves OUT by 0.11 V
and a full-scale reading can reach 0.54 or 2.76 V. Leave your ADC that range, or use chopped
readings, which remove the offset.

### Chopped readings

While CHOP_EN is high, the macro gives chopped readings. In ON the sequencer swaps PHASE every H
cycles and holds READY low for the first S cycles of every phase, the first direct phase included.
Take one sample of OUT in each phase while READY is high, and form the reading

    reading = (OUT direct - OUT crossed) / 2

which is the gain times INP - INN. Whatever does not change sign with the phase cancels in it: the
offsets of the four op-amps and of both resistor networks, the error of REF, the common-mode error and
the noise below the chopping rate. Gain error, the settling left at READY and the charge that the
switches inject into your source remain. The macro does not demodulate OUT, so OUT steps by up to 2 V
at every swap, and READY covers that step.

| GAIN | READY low for S | Phase length H | PHASE period |
|---|---|---|---|
| 00 | 28 cycles (2.8 us) | 38 cycles (3.8 us) | 7.6 us |
| 01 | 56 cycles (5.6 us) | 66 cycles (6.6 us) | 13.2 us |
| 10 | 100 cycles (10.0 us) | 110 cycles (11.0 us) | 22.0 us |

S covers the slowest settling to within 1 mV after a swap at any sign-off corner or crossing of the
corners by 0.5 us or more, and H is S plus 10 cycles, so READY is high for 1 us of every phase. At
code 10 S is longer still, because at slow and hot the chopped reading's change over the common-mode
range falls under the 100 dB of row chop_cmrr only from about 10 us. The settling after a swap at
each corner is in the results below, and the rows chop_ready hold the 0.5 us. The counts are
parameters of wigsa_seq, and `make` writes them into build/seq_timing.inc, from which every
deck takes them.

A change of CHOP_EN is taken at once in OFF and WAKE. In SETTLE or ON it returns the sequencer to
SETTLE with READY low and PHASE direct on the same clock edge, as a change of GAIN does. Chopping
starts in ON with the direct phase. The SETTLE count also covers the end of chopping in a crossed phase
at code 10, where OUT steps by 1.8 V (row gain_change).

CHOP passes its own level shifter, which holds the direct phase while DVDD is absent, and a
break-before-make stage, which opens one pair of switches at once and closes the other only after a
delay, so INP never meets INN. The switches are hv NMOS alone, so INP and INN meet no junction to
VDDA, and a live sense line draws only leakage while VDDA is absent (row inputs_without_vdda). Each
switch is 16 um by 0.45 um, about 240 Ohm at 1.45 V at 3.0 V, slow and cold (a scratch run of the
switch alone), and sits in series with its input in every mode, chopping off included.

The noise of one chopped reading, referred to the input, is an estimate. ngspice has no periodic noise
analysis, so the noise bench weights the output density of `.noise` by sin^2(pi f tau) for two
samples tau = H cycles apart, which removes what lies below the chopping rate, and divides by the
gain. The estimate at each code and corner is in the results below.

### The REF pin

Once the macro is awake, REF drives only gates. The REF buffer A4 takes the pin through 110 kOhm of
rhigh with 2 pF from its input to VSS, which keeps the steps of its input pair's tail out of the pin
and out of its own loop. While CLAMP is high (the WAKE state, 3 us), OUT is tied to the REF pin and A3
follows REFB, so the pin carries the wake currents of the amplifiers through R2 and the buffer's
input. Power-down entry and the clamp's own gates add short pulses. Your reference must hold its value
with these currents through its source impedance. The largest figures of the sign-off run in each
state are in the text after the results below.

REF must never rise more than a diode drop above VDDA, or must be limited to well under 1 mA,
because the PMOS junctions of the REF switches conduct into VDDA (about 0.8 mA through 1 kOhm at VDDA =
0 V). Treat this as an absolute maximum rating.

### Supply order

VDDA and DVDD can come up or go down in either order. While DVDD is absent, a detector on VDDA forces
both level shifters into the OFF state: every amplifier is off and OUT and REFB sit on REF. While VDDA
is absent and DVDD is steady, VDDA_OK reads low and acts on the sequencer as PD, so the wake-up
sequence starts only once VDDA is up and starts again after a brown-out. A fast DVDD ramp with VDDA
absent can pulse VDDA_OK high, because the ramp couples the detector's sense node up before DVDD has
turned its load on, so hold RST_N low until DVDD has settled. On the 1 us VDDA ramp of the vdda_late bench, VDDA_OK
rises at 2.00 to 2.03 V of VDDA at every corner and supply end (CI run of commit 2670662, extracted
first stage). Scratch runs of the detectors alone on the schematic put the threshold at 1.80 to 1.84 V
on a slow ramp, and at up to 2.27 V on a 1 us ramp at ss, -40 C with DVDD at 1.32 V. Because the WAKE
and SETTLE counts run from that point, VDDA must reach 3.0 V within about 8 us of passing 2 V, or you
must hold PD high until it has.

## Results

Every analog block is simulated as transistors, with junction areas, and the wake, power_up and
vdda_late benches run the sequencer RTL inside ngspice. The first stage is simulated from its drawn
layout, extracted with capacitance by Magic, with the parallel fingers of each transistor merged into
one instance by layout/merge_fingers.tcl (`make layout` writes build/extracted/wigsa_stage1_merged.spice,
and signoff checks it against the schematic and Magic's capacitance). Every other block is simulated
from its SPICE schematic with estimated wire loads.

The block below is written by `make tables` (tcl/tables.tcl) from the reports of a whole sign-off run
(build/signoff/wigsa/report.json and build/signoff/wigsa_stage1/report.json), and `make plots` draws
the curves of doc/datasheet.rst from the same run. "Worst" is the worst figure over the corners (and
the 30 mismatch samples where the row has them), "Margin" is its distance to the nearer limit
(negative when missed), and "Spread" gives the least and greatest figure over every run of the row.
Source "extracted stage 1" means the first stage from its extraction and the rest from schematics.

<!-- results: generated by tcl/tables.tcl (make tables), edits between these lines are overwritten -->

Generated by tcl/tables.tcl from the sign-off run of wigsa (commit 0d15b75, verdict PASS); wigsa_stage1 (commit 0d15b75, verdict PASS).

| Row | Limit | Worst | Where | Margin | Spread | Source | Status |
|---|---|---|---|---|---|---|---|
| gain_error | -1.5 to 1.5 % | 0.31602 % | ss_cold, sample 16 | 1.184 % | -0.30727 to 0.31602 (90 runs) | extracted stage 1 | met |
| cmrr_dc | >= 70 dB | 83.698 dB | ff_hot, sample 21 | 13.698 dB | 83.698 to 116.83 (90 runs) | extracted stage 1 | met |
| nonlinearity | <= 0.1 % of 2 V | 0.00089897 % of 2 V | ff_hot | 0.099101 % of 2 V | 0.00034937 to 0.00089897 (3 runs) | extracted stage 1 | met |
| dynamic_range | >= 66 dB | 73.014 dB | ff_hot | 7.0145 dB | 73.014 to 76.087 (3 runs) | extracted stage 1 | met |
| settling | <= 10 us | 3.6919 us | ss_cold | 6.3081 us | 3.676 to 3.6919 (3 runs) | extracted stage 1 | met |
| active_power | <= 3.5 mW | 2.4737 mW | tt | 1.0263 mW | one run | extracted stage 1 | met |
| pd_current | <= 2 uA | 0.23241 uA | ff_hot | 1.7676 uA | 0.10625 to 0.23241 (3 runs) | extracted stage 1 | met |
| function_tt | -1.5 to 1.5 % | -0.022777 % | tt | 1.4772 % | one run | extracted stage 1 | met |
| function | -1.5 to 1.5 % | -0.071925 % | ff_hot, VDDA 3.6 V | 1.4281 % | -0.071925 to -0.012112 (6 runs) | extracted stage 1 | met |
| pm_buffer | >= 55 deg | 72.228 deg | ff_hot | 17.228 deg | 72.228 to 94.749 (3 runs) | extracted stage 1 | met |
| pm_diff | >= 55 deg | 69.781 deg | ff_hot | 14.781 deg | 69.781 to 76.816 (3 runs) | extracted stage 1 | met |
| pm_ref | >= 55 deg | 77.036 deg | ff_hot | 22.036 deg | 77.036 to 88.165 (3 runs) | extracted stage 1 | met |
| model_gain | -0.3 to 0.3 % | -0.032546 % | tt | 0.26745 % | -0.032546 to -0.027546 (3 runs) | model against extracted stage 1 | met |
| seq_bench | <= 0 | 0 | tt | 0 | one run | RTL simulation | met |
| seq_reset | <= 0 | 0 | tt | 0 | one run | RTL simulation | met |
| seq_setup | >= 0 ns | 78.991 ns | tt | 78.991 ns | one run | routed netlist | met |
| seq_hold | >= 0 ns | 0.1188 ns | tt | 0.1188 ns | one run | routed netlist | met |
| seq_route | <= 0 | 0 | tt | 0 | one run | routed netlist | met |
| shifter_rails | <= 0.05 V | 0.0002768 V | tt, VDDA 3.0 V | 0.049723 V | 6.0316e-05 to 0.0002768 (6 runs) | schematic | met |
| chop_gap | >= 5 ns | 10.57 ns | ss_cold, VDDA 3.6 V | 5.57 ns | 10.57 to 17.06 (6 runs) | schematic | met |
| clamp_hold | <= 10 mV | 2.3928 mV | ss_cold | 7.6072 mV | 0.95615 to 2.3928 (3 runs) | extracted stage 1 | met |
| release_excursion | <= 50 mV | 28.394 mV | ff_hot, share=0.9 vcm=0.8 | 21.606 mV | 0.9658 to 28.394 (54 runs) | extracted stage 1 | met |
| ref_pulse | <= 25 uA | 13.742 uA | ss_cold, share=0.9 vcm=0.8 | 11.258 uA | 8.7215 to 13.742 (54 runs) | extracted stage 1 | met |
| ref_wake | <= 15 uA | 10.421 uA | ss_cold, share=-0.9 vcm=1.4 | 4.5786 uA | 8.2349 to 10.421 (54 runs) | extracted stage 1 | met |
| release_excursion_tt | <= 50 mV | 18.236 mV | tt, share=0.9 vcm=0.8 | 31.764 mV | one run | extracted stage 1 | met |
| ref_pulse_ss_cold | <= 25 uA | 13.665 uA | ss_cold, share=0.9 vcm=0.8 | 11.335 uA | one run | extracted stage 1 | met |
| ref_wake_ss_cold | <= 15 uA | 9.3385 uA | ss_cold, share=0.9 vcm=0.8 | 5.6615 uA | one run | extracted stage 1 | met |
| switch_gap | >= 5 ns | 16.64 ns | ss_cold, VDDA 3.6 V | 11.64 ns | 16.64 to 25.73 (6 runs) | extracted stage 1 | met |
| gain_change | <= 0.5 % of 2 V | 0.11033 % of 2 V | ff_hot | 0.38967 % of 2 V | 0.039695 to 0.11033 (3 runs) | extracted stage 1 | met |
| dvdd_absent_current | <= 2 uA | 0.042397 uA | ss_cold, VDDA 3.0 V | 1.9576 uA | 0.015916 to 0.042397 (6 runs) | extracted stage 1 | met |
| dvdd_absent_rails | <= 0.05 V | 0.00027739 V | ff_hot, VDDA 3.0 V | 0.049723 V | 0.0001762 to 0.00027739 (6 runs) | extracted stage 1 | met |
| power_up_wake | -1.5 to 1.5 % of 1 V | -0.2722 % of 1 V | ff_hot, VDDA 3.6 V | 1.2278 % of 1 V | -0.2722 to -0.138 (6 runs) | extracted stage 1 | met |
| vdda_late_ready | <= 0 | 0 | tt, VDDA 3.0 V | 0 | 0 to 0 (6 runs) | extracted stage 1 | met |
| vdda_late_wake | -1.5 to 1.5 % of 1 V | -0.2722 % of 1 V | ff_hot, VDDA 3.6 V | 1.2278 % of 1 V | -0.2722 to -0.138 (6 runs) | extracted stage 1 | met |
| gain_error_g50 | -1.5 to 1.5 % | -0.64346 % | ff_hot, sample 6 | 0.85654 % | -0.64346 to 0.28438 (90 runs) | extracted stage 1 | met |
| gain_error_g100 | -1.5 to 1.5 % | -0.81996 % | ff_hot, sample 6 | 0.68004 % | -0.81996 to 0.26739 (90 runs) | extracted stage 1 | met |
| cmrr_g50 | >= 70 dB | 87.391 dB | ff_hot, sample 16 | 17.391 dB | 87.391 to 110.34 (90 runs) | extracted stage 1 | met |
| cmrr_g100 | >= 70 dB | 88.724 dB | ff_hot, sample 16 | 18.724 dB | 88.724 to 117.23 (90 runs) | extracted stage 1 | met |
| nonlinearity_g50 | <= 0.1 % of 2 V | 0.0026894 % of 2 V | ff_hot | 0.097311 % of 2 V | 0.0002479 to 0.0026894 (3 runs) | extracted stage 1 | met |
| nonlinearity_g100 | <= 0.1 % of 2 V | 0.0057685 % of 2 V | ff_hot | 0.094231 % of 2 V | 0.00053913 to 0.0057685 (3 runs) | extracted stage 1 | met |
| dynamic_range_g50 | >= 60 dB | 65.788 dB | ff_hot | 5.7883 dB | 65.788 to 69.115 (3 runs) | extracted stage 1 | met |
| dynamic_range_g100 | >= 54 dB | 60.208 dB | ff_hot | 6.2083 dB | 60.208 to 63.56 (3 runs) | extracted stage 1 | met |
| pm_buffer_g50 | >= 55 deg | 72.647 deg | ff_hot | 17.647 deg | 72.647 to 95.062 (3 runs) | extracted stage 1 | met |
| pm_buffer_g100 | >= 55 deg | 72.785 deg | ff_hot | 17.785 deg | 72.785 to 95.162 (3 runs) | extracted stage 1 | met |
| model_gain_g50 | -0.3 to 0.3 % | -0.039012 % | tt | 0.26099 % | -0.039012 to -0.033203 (3 runs) | model against extracted stage 1 | met |
| model_gain_g100 | -0.3 to 0.3 % | -0.035754 % | tt | 0.26425 % | -0.035754 to -0.015471 (3 runs) | model against extracted stage 1 | met |
| model_phase | <= 5 deg | 0.64804 deg | ss_cold | 4.352 deg | 0.24195 to 0.64804 (3 runs) | model against extracted stage 1 | met |
| model_phase_g50 | <= 5 deg | 0.85695 deg | ss_cold | 4.1431 deg | 0.29827 to 0.85695 (3 runs) | model against extracted stage 1 | met |
| model_phase_g100 | <= 5 deg | 0.96887 deg | ss_cold | 4.0311 deg | 0.32144 to 0.96887 (3 runs) | model against extracted stage 1 | met |
| model_wake | -0.3 to 0.3 us | 0.0039853 us | ff_hot | 0.29601 us | -0.0027309 to 0.0039853 (9 runs) | extracted stage 1 | met |
| model_chop | -0.3 to 0.3 % | 0.01719 % | ff_hot | 0.28281 % | 0.00036584 to 0.01719 (3 runs) | model against extracted stage 1 | met |
| pm_follower | >= 55 deg | 58.889 deg | ff_hot | 3.8891 deg | 58.889 to 69.66 (3 runs) | extracted stage 1 | met |
| chop_offset | <= 10 uV | 9.0355e-05 uV | ff_hot, sample 5 | 9.9999 uV | 6.841e-06 to 9.0355e-05 (15 runs) | extracted stage 1 | met |
| chop_error | -0.1 to 0.1 % of 2 V | -0.0025948 % of 2 V | ff_hot | 0.097405 % of 2 V | -0.0025948 to -0.00046133 (3 runs) | extracted stage 1 | met |
| chop_cmrr | >= 100 dB | 112.36 dB | ff_hot | 12.365 dB | 112.36 to 133.93 (3 runs) | extracted stage 1 | met |
| chop_ready | >= 0.5 us | 1.1695 us | ff_hot | 0.6695 us | 1.1695 to 1.2196 (3 runs) | extracted stage 1 | met |
| chop_ready_g50 | >= 0.5 us | 2.0346 us | ff_hot | 1.5346 us | 2.0346 to 2.3676 (3 runs) | extracted stage 1 | met |
| chop_ready_g100 | >= 0.5 us | 3.2967 us | ff_hot | 2.7967 us | 3.2967 to 4.1696 (3 runs) | extracted stage 1 | met |
| inputs_without_vdda | <= 1 uA | 4.5518e-06 uA | ff_hot | 1 uA | 2.8042e-06 to 4.5518e-06 (3 runs) | extracted stage 1 | met |
| bandwidth | >= 500 kHz | 753.18 kHz | ss_cold | 253.18 kHz | one run | extracted stage 1 | met (stretch) |
| cmrr_100k | >= 60 dB | 73.245 dB | ff_hot, sample 16 | 13.245 dB | 73.245 to 96.456 (90 runs) | extracted stage 1 | met (stretch) |
| bandwidth_g50 | >= 200 kHz | 372.46 kHz | ss_cold | 172.46 kHz | one run | extracted stage 1 | met (stretch) |
| bandwidth_g100 | >= 100 kHz | 203.56 kHz | ss_cold | 103.56 kHz | one run | extracted stage 1 | met (stretch) |
| cm_overshoot (wigsa_stage1) | <= 10 % | 8.8661 % | ff_hot | 1.1339 % | 5.4843 to 8.8661 (3 runs) | extracted stage 1 | met |

Figures at each corner, without mismatch except the offset (30 samples where the row has them):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PD release to clamp release | 3.2541 us | 3.254 us | 3.2541 us |
| PD release to READY | 9.254 us | 9.2541 us | 9.254 us |
| Settling after PD release | 3.676 us | 3.6919 us | 3.6846 us |
| Active power | 2.4737 mW | 2.2262 mW | 2.7268 mW |
| Power-down current | 0.14787 uA | 0.10625 uA | 0.23241 uA |
| REF pin current at the end of WAKE | 0.20867 uA | 0.22887 uA | 0.24912 uA |
| REF pin current peak after PD release | 10.756 uA | 12.093 uA | 9.2201 uA |
| Input noise density at 1 kHz | 34.844 nV/rtHz | 30.761 nV/rtHz | 41.199 nV/rtHz |
| Output noise, 10 Hz to 100 kHz | 128.82 uV | 110.95 uV | 158.04 uV |
| Chopped reading noise at code 00, input referred, estimate | 14.823 uV | 12.42 uV | 18.198 uV |
| Chopped reading noise at code 01, input referred, estimate | 8.8831 uV | 7.4213 uV | 10.941 uV |
| Chopped reading noise at code 10, input referred, estimate | 6.2268 uV | 5.211 uV | 7.6553 uV |
| Settling after a chopper swap at code 00 | 1.5804 us | 1.6172 us | 1.6305 us |
| Settling after a chopper swap at code 01 | 3.2991 us | 3.2324 us | 3.5654 us |
| Settling after a chopper swap at code 10 | 6.0788 us | 5.8304 us | 6.7033 us |
| OUT beyond its step at a chopper swap, code 10 | 0.42981 mV | 0.37663 mV | 0.51799 mV |
| INP or INN kick at a chopper swap, code 10 | 9.23 mV | 7.4564 mV | 9.938 mV |
| REF pin kick at a chopper swap, code 10 | 0.0004456 mV | 0.0003895 mV | 0.0007809 mV |
| Input offset at code 00, mean of the samples | -42 uV (30) | -29 uV (30) | -79 uV (30) |
| Input offset at code 00, sigma of the samples | 351 uV | 335 uV | 379 uV |
| Input offset at code 01, mean of the samples | -1 uV (30) | 6 uV (30) | -19 uV (30) |
| Input offset at code 01, sigma of the samples | 341 uV | 326 uV | 368 uV |
| Input offset at code 10, mean of the samples | 12 uV (30) | 18 uV (30) | 0 uV (30) |
| Input offset at code 10, sigma of the samples | 340 uV | 325 uV | 366 uV |

<!-- end of generated results -->

The signoff run states the netlist behind each figure in its notes: it lists wigsa_opamp and
wigsa_lvlshift as simulated from their SPICE netlists and takes wigsa_stage1 from its extraction
(build/signoff/wigsa/netlists/wigsa_stage1.spice, the merged netlist, which signoff heads
"extracted by the project"). Its row labels still
read "met on the schematic" for every row of `signoff/wigsa.toml`, because the rest of the macro is
schematic.

The project adds rows of its own. cm_overshoot is the overshoot of V1 for a 0.8 to 1.4 V common-mode
step of the extracted first stage, loaded by the difference stage, in `signoff/wigsa_stage1.toml`.
clamp_hold is the largest distance of OUT from the REF pin while CLAMP is high, read by the wake
bench. shifter_rails is the largest distance of a level-shifter latch or output from its rail in every
sequencer state, read by the bias bench at 3.0 and 3.6 V. The dvdd_absent rows ramp VDDA with DVDD at
0 V and then wake the macro (bench power_up), and the vdda_late rows raise VDDA 20 us after DVDD with
PD already low (bench vdda_late). The release bench starts in OFF and drives BIAS_EN and CLAMP
from bench sources timed like WAKE, reaching OFF by 10 us of transient from zero, lets OUT settle for 4 us in ON and then enters power-down, at
-90%, 0 and +90% of full scale in every code at 0.8 and 1.4 V of common mode. release_excursion is the
largest distance of OUT outside the span from the REF pin (sample by sample) to OUT's final value,
from the fall of CLAMP to power-down entry. ref_pulse is the largest REF pin current through 1 kOhm
from BIAS_EN rising to 1 us after CLAMP falls and through entry, and ref_wake the same current from
BIAS_EN rising to CLAMP falling, the part that the op-amps' own wake sets. release_excursion_tt,
ref_pulse_ss_cold and ref_wake_ss_cold repeat those rows in one case (code 00, +90%, 0.8 V) at tt and
at ss_cold, the case that the planted faults of the switch order and of the op-amp wake rerun. switch_gap is the shortest time
between the clamp, output-switch, follower-switch and bias edges in their order at release and entry
(bias bench), and pm_follower is the phase margin of the output op-amp as the follower of REFB while
it walks OUT back to REFB on entry, with 5 pF on OUT through the output switch (stability bench). model_wake holds the model's wake
time within 0.3 us of the transistors' at each code. gain_change is the largest difference between OUT at the
READY edge and OUT at the end of the plateau, as a share of 2 V, after GAIN steps from 00 to 10 with
the input at +9 mV and back to 00 with +45 mV, at a common mode of 1.1 V (bench gain_change). The
macro wakes at -45 mV there, so the first change swings OUT by 1.8 V. Between the two changes the
same run turns chopping on at code 10 and off again 5 cycles into READY of the crossed phase, which
swings OUT by 1.8 V in SETTLE, and that READY edge counts too.

The chopped rows run at code 10 on two short decks that start awake and drive BIAS_EN, CLAMP and CHOP
from bench sources with 2 ns edges, timed by the sequencer's S and H, at reltol 1e-5. The chop bench
crosses the inputs for one phase and returns them for the next at +90%, at -90% of full scale and at
zero input, at a common mode of 1.1 V, and reads OUT where READY would rise. At every swap it also
watches how far OUT goes beyond its step and how far the INP, INN and REF pins move, figures that
the results give at each corner and no row holds. chop_offset is the intercept of the two
chopped readings, referred to the input, over 5 mismatch samples. chop_error is the slope of the
chopped readings against the unchopped slope of the same run (OUT settled before the first swap), so
the gain error itself stays with the gain rows. chop_ready, chop_ready_g50 and chop_ready_g100 are the
time from OUT settling within 1 mV after a swap to READY rising, at each code. The chop_cm bench reads
the chopped reading at +90% at a common mode of 0.8 and of 1.4 V, and chop_cmrr is the gain times
0.6 V over the reading's change. chop_gap is the time between one chopper gate falling through 0.5 V
and the other rising through it, on the bias bench. inputs_without_vdda is the current into INP and
INN at 1.4 V through 100 Ohm with VDDA at 0 V and DVDD up (bench inputs_off). model_chop compares the
model's chopped slope with the transistors' at code 10.

The output op-amp now wakes with BIAS_EN as a follower of REFB while OUT stays clamped, the clamp
gates ramp over about 10 ns, and the REF buffer takes the REF pin through 110 kOhm with 2 pF at its
input. The REF pin
currents of the release bench in each state, the largest over its 54 runs in the CI run of commit
0d15b75 (schematic, extracted first stage), are below; the row ref_pulse holds the largest of them
and the row ref_wake the one in WAKE.

| State | What flows into REF | Largest | Where |
|---|---|---|---|
| OFF | the resistor network settling, 4 us after the supply ramp | 1.00 uA, still falling | ss_cold, code 00, +90%, 0.8 V |
| WAKE | the amplifiers' wake, through R2 and the REF buffer's input | 10.4 uA | ss_cold, code 10, -90%, 1.4 V |
| release | the clamp gates' charge as they ramp | 3.0 uA | tt, code 01, -90%, 1.4 V |
| entry | the fall of V1 and V2 and the fade of A3, through R2 | 13.7 uA | ss_cold, code 10, +90%, 0.8 V |

## Using it on a fresh machine

You need the machine's own tools on PATH: ngspice 45 with its Icarus co-simulation library (ivlng),
Icarus Verilog, Verilator 5 (with g++ and make for `--binary`), Yosys and OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, Magic, KLayout, a Python with the klayout module
(`$PYTHON_EXE`, or `python3`), Tcl 8.6 with tcltest and tcllib, the IHP SG13G2 PDK under `$PDK_ROOT`,
and `signoff`, the project's sign-off command.
`signoff` is a tool the project needs and does not carry. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is on the pending list.

Build everything from source, then run the tests and the whole sign-off:

```
make
make test
```

`make` compiles the sequencer for d_cosim, writes its counts into build/seq_timing.inc for the decks
(tcl/seq_timing.tcl), draws the first stage into build/layout/wigsa_stage1.gds,
extracts it with `signoff extract` and merges its parallel fingers into
build/extracted/wigsa_stage1_merged.spice. The whole `.ci/run` took 38 min 25 s on 8 cores in the CI
run of commit 0d15b75.
`make test` runs the project's own tests (`tclsh tests/all.tcl`), Verilator's lint of the model and
the sequencer (`make lint`), the wide-line spacing check on the drawn first stage (`make
wide-spacing`), then `signoff run` on each configuration in `signoff/` but the crossings, all of them
at once with each log printed whole at the end, and prints `signoff/pending`.
The sign-off runs the model bench at every corner, the sequencer bench and its reset test, and the
sequencer's OpenROAD flow (about a minute). `tclsh tcl/seq_bench.tcl` and `tclsh flow/run.tcl` run the
last two by hand into build/seq_bench and build/flow. `make sim` runs the wake-up bench at typical and prints its figures, and
`make sim BENCH=dc CORNER=ss_cold` runs another bench at another corner.

`make chop-samples` runs the chop bench with 30 mismatch samples at each gain code (at tt, or at the
corners that CHOP_CORNERS names) into build/signoff/chop_samples, and fails if a row is missed. Its
last results are in doc/design_notes.rst.

After a whole sign-off run, `make tables` rewrites doc/electrical.rst and the results above, and
`make plots` draws the datasheet's curves into doc/ (it installs gnuplot-nox when it is missing). CI
runs both on its own sign-off run. Two more targets are run by hand and their output is committed.
`make layout-png` renders doc/wigsa_stage1_layout.png. `make crossings` runs the spec check of
`signoff/crossings.toml`, which includes `signoff/wigsa.toml` and adds five crossings of the
specification's ranges to its corners, into build/signoff/crossings, and rewrites doc/crossings.rst
from that run's report. The include brings the mismatch rows and command benches along, so the run
repeats every row of the sign-off at five more corners, and CI leaves it out.

## Model and sequencer

model/wigsa_model.sv is a real-number model of the amplifier for your chip's Verilator runs, with
the gain of each code, input offset, two poles and an excess delay for each code, seeded white input
noise and the wake-up from the clamp. Its ports, parameters and an example are in doc/datasheet.rst.
The model bench (tcl/model_bench.tcl) measures its parameters at each corner and at the code that the
row selects from block simulations of the sign-off netlist, compares its gain with the transistor
circuit's on the wake bench's two plateaus (rows model_gain, model_gain_g50 and model_gain_g100), and
compares its phase with the whole amplifier's AC response up to the bandwidth (the model_phase
rows). Its CHOP input gives the input the chopper's sign, and the model bench compares the model's
chopped slope at +-90% of full scale with the transistors' from the chop deck (row model_chop, code
10).

rtl/wigsa_seq.sv is the sequencer. Its counts are parameters.

| Parameter | Default | Use |
|---|---|---|
| WAKE_CYCLES | 30 | WAKE, bias on with OUT clamped |
| SETTLE_CYCLES | 60 | SETTLE, after the clamp opens or a change of GAIN or CHOP_EN |
| CHOP_SETTLE_CYCLES_CODE0 | 28 | READY low after a swap at code 00 (and 11) |
| CHOP_SETTLE_CYCLES_CODE1 | 56 | READY low after a swap at code 01 |
| CHOP_SETTLE_CYCLES_CODE2 | 100 | READY low after a swap at code 10 |
| CHOP_READY_CYCLES | 10 | READY high at the end of each phase |

bench/seq_bench.sv checks it around the model in Verilator and
bench/seq_reset.sv checks in Icarus that no output stays unknown after reset. flow/ takes it through
the stock OpenROAD flow on ihp-sg13g2 at 10 MHz, with the slow and fast corners and a 5% derate.

## Layout

The first stage (A1, A2, the gain string, its five tap switches, Cl1, Cl2 and the input chopper) is drawn by
layout/wigsa_stage1.tcl from the kit's device generators in Magic. Each input pair is common-centroid
(dummy, A, B, B, A, dummy) in its own n-well tied to its source, and the two op-amps mirror each other
about the centre line. The 50 rppd units of the string share one row with a dummy at each end. The
units that are Ra in any code sit in the middle, and layout/string_order.tcl places the others so
that Rb1 and Rb2 keep one centroid in every code. It prints the gaps into build/layout/magic.log.

| Code | Centroid of Rb1 less that of Rb2 |
|---|---|
| 00 | -0.111 um (-0.0198 unit pitches) |
| 01 | 0 |
| 10 | -0.112 um (-0.0200 unit pitches) |

With the Ra units in the middle five slots, no order of whole slots makes the gap zero at codes 00
and 10, where Rb1 and Rb2 hold 22 and 23 or 24 and 25 units. The search counts gaps that differ by
less than the 5 nm layout grid as equal, and then keeps Ra's centroid nearest that of Rb. The tap switches sit between the string and the
lead capacitors, mirrored about the centre line, with their gates as the pins TAP22 to TAP27 at the
bottom edge. The chopper's four switches are placed in a row above Cl1 and Cl2, mirrored about the
centre line: the two switches from INP on the left, the two from INN on the right, so the INP and INN
routes are mirror images. IN1 and IN2, the buffers' non-inverting inputs, cross over on the centre
line on tracks of the same length on every layer, and in the extraction their capacitances to VSS
differ by 0.04 fF (21.94 and 21.98 fF). CHOP_D and CHOP_X, the direct and crossed gate lines from the
bias cell, leave at the top edge 15 um either side of the centre line, and a p-tap strip beside each
pair of switches ties their substrate.

The chopper fits the space that the first drawing left above the lead capacitors, so the cell is still
647 um by 123 um (79426 um2, the area figure of `signoff run signoff/wigsa_stage1.toml --only
drc,lvs,pex`). `signoff/wigsa_stage1.toml` holds it to the kit's DRC, LVS and a
capacitance extraction, and to one row of its own (cm_overshoot, the common-mode step of the extracted
stage loaded by the difference stage). `signoff/wigsa.toml` simulates every other row on the same
extraction.

![First stage layout](doc/wigsa_stage1_layout.png)

## Open items

`signoff/pending` lists what is not met or not built, and CI prints it. Every row of the
specification, every gain-code row and every chopped row is built. One row stays open because of the
sign-off tool itself: the kit's DRC deck does not flag two wide lines side by side, so the project's
own wide-line check stands in for that case. One case of the crossings run is listed as well: at slow
and hot, OUT at READY after chopping ends in a crossed phase at code 10 is 0.58% of 2 V from its
final value, over the 0.5% of row gain_change, which the sign-off corners meet (WIGSA design notes,
Crossings). The same run lost the model bench's wake deck at ff_cold, code 10, to a failed operating
point, which is listed too (WIGSA design notes, REF buffer loop). Nine planted faults are in the
sign-off configurations, and each run checks that they are caught. A fault reruns its row at every corner with every sample,
one run at a time, so each is aimed at a row of a short bench. rb1_units and tap26_wiring would fail
gain_error and gain_error_g50 as well, but those rows take 90 dc runs each.

| Fault | Slip | Caught by |
|---|---|---|
| miller_tenth | the Miller capacitor of wigsa_opamp cut to a tenth | pm_diff |
| rb1_units | the code-00 switch of N1 on tap 21, one unit moved from Rb1 to Ra | function_tt (and the model's stage-1 gain) |
| tap26_wiring | the code-01 switch of N2 on tap 25, so code 01 gives 100 V/V | nonlinearity_g50 |
| stage1_tie | a substrate tie of the first stage left out | drc LU.b of wigsa_stage1 |
| clamp_release | the clamp released in the same cycle as bias enable | seq_bench |
| ready_swap | READY kept high across a chopper swap | seq_bench |
| chop_gate | the gate of the crossed switch from INP to A2 on the direct gate line, in the layout and the schematic | chop_error |
| follow_order | the P and M switches of the difference stage open as the clamp opens, before the output switch closes | release_excursion_tt |
| opamp_wake | wigsa_opamp wakes as first designed, its load's gate on IB, its tail floating and its driver gate pulled down hard | ref_wake_ss_cold |

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one cell a file, hand-written SPICE |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the real-number model for Verilator |
| flow/ | the sequencer's OpenROAD flow script and its settings |
| layout/ | the Magic script of the first stage, its EXTBlock step, the wide-line check and the PNG renderer |
| bench/ | ngspice testbenches, one deck each, and the SystemVerilog benches of the model and sequencer |
| tcl/ | measurement procedures, post-processing, the command benches and the tables |
| tests/ | tcltest cases for the measurement code and checks, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet and its plots (scripts in doc/plots/), design review, design notes, crossings |
