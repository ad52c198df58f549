WIGSA datasheet
===============

WIGSA is a current-sense instrumentation amplifier hard macro on IHP SG13G2. It reads the drop across
a rail sense resistor (+-50 mV at a common mode of 0.8 to 1.4 V) and gives the monitor ADC a
single-ended output of gain 20 V/V about the 1.65 V REF pin, so OUT = REF + 20 (INP - INN). Two more
gain codes give 50 and 100 V/V for drops of +-20 and +-10 mV. It runs from 3.0 to 3.6 V on sg13_hv
devices over -40 to 125 C.

The amplifier has three op-amps. Two input buffers form a first stage with gain 10, 25 or 50 and a
floating gain resistor Ra, so common mode passes the first stage at unity gain. Ra and the feedback
resistors Rb1 and Rb2 are one string of 50 rppd units, and switches join each buffer's inverting input
to the taps of the selected code. A difference stage with gain 2 and
four matched rppd resistors removes the common mode. Its resistor mismatch, referred to the input, is
divided by the first-stage gain, which is how the macro reaches 70 dB of DC CMRR with on-chip
resistors. A unity-gain buffer drives the internal reference REFB from the REF pin, which it takes
through 110 kOhm with 2 pF to VSS. A chopper of four
NMOS switches ahead of the buffers can cross the inputs, so that chopped readings remove every offset.
A sequencer in the 1.2 V logic domain (wigsa_seq) wakes the amplifier up, swaps the chopper's phase
and tells you when OUT is valid.

Pins
----

The analog macro is the cell wigsa_amp. The sequencer wigsa_seq is placed beside it in the 1.2 V logic
domain and drives its BIAS_EN, CLAMP, GAIN_SEL and CHOP inputs.

.. list-table::
   :header-rows: 1

   * - Pin
     - Cell
     - Direction
     - Domain
     - Level
     - Use
   * - VDDA
     - wigsa_amp
     - supply
     - analog
     - 3.0 to 3.6 V
     - analog supply
   * - VSS
     - wigsa_amp
     - ground
     - both
     - 0 V
     - the one ground, also the substrate
   * - DVDD
     - wigsa_amp
     - supply
     - logic
     - 1.08 to 1.32 V
     - level-shifter inputs and the VDDA_OK flag
   * - INP, INN
     - wigsa_amp
     - input
     - analog
     - 0.8 to 1.4 V common mode, +-50 mV
     - shunt sense, gates only
   * - REF
     - wigsa_amp
     - input
     - analog
     - 1.65 V
     - output reference
   * - OUT
     - wigsa_amp
     - output
     - analog
     - 0.65 to 2.65 V
     - to the monitor ADC, up to 5 pF
   * - IBIAS
     - wigsa_amp
     - input
     - analog
     - 10 uA into the pin
     - reference current
   * - BIAS_EN
     - wigsa_amp
     - input
     - logic
     - DVDD
     - from wigsa_seq, high wakes the bias
   * - CLAMP
     - wigsa_amp
     - input
     - logic
     - DVDD
     - from wigsa_seq, high holds OUT at REF while the output op-amp follows REFB; BIAS_EN low
       closes the clamp too
   * - CHOP
     - wigsa_amp
     - input
     - logic
     - DVDD
     - from wigsa_seq's PHASE, high crosses the inputs
   * - VDDA_OK
     - wigsa_amp
     - output
     - logic
     - DVDD
     - to wigsa_seq, high once VDDA is up
   * - CLK
     - wigsa_seq
     - input
     - logic
     - DVDD
     - 10 MHz
   * - RST_N
     - wigsa_seq
     - input
     - logic
     - DVDD
     - asynchronous reset, active low
   * - PD
     - wigsa_seq
     - input
     - logic
     - DVDD
     - power-down request, active high
   * - GAIN[1:0]
     - wigsa_seq
     - input
     - logic
     - DVDD
     - gain code, see Gain codes
   * - GAIN_SEL1, GAIN_SEL0
     - wigsa_amp
     - input
     - logic
     - DVDD
     - from wigsa_seq, the synchronised gain code
   * - CHOP_EN
     - wigsa_seq
     - input
     - logic
     - DVDD
     - chopped readings while high
   * - READY
     - wigsa_seq
     - output
     - logic
     - DVDD
     - high when OUT is valid
   * - PHASE
     - wigsa_seq
     - output
     - logic
     - DVDD
     - chopper phase, high while the inputs are crossed, to CHOP and to your ADC

Gain codes
----------

.. list-table::
   :header-rows: 1

   * - GAIN
     - Gain
     - Full scale at the input
     - Rb1, Ra, Rb2 (string units)
   * - 00 (and 11)
     - 20 V/V
     - +-50 mV
     - 22, 5, 23
   * - 01
     - 50 V/V
     - +-20 mV
     - 24, 2, 24
   * - 10
     - 100 V/V
     - +-10 mV
     - 24, 1, 25

Every code gives 1 V at OUT for a full-scale input. The switches carry only the input pairs' gate
current, so they set neither the gain nor the common-mode rejection. You can change GAIN at any time.
In OFF and WAKE the new code is taken at once. In SETTLE or ON a new code drops READY, moves
GAIN_SEL and starts the SETTLE count again, so READY rises only once OUT has settled at the new gain.
While DVDD is absent the macro falls back to code 00.

The input offset is multiplied by the gain. Leave your ADC room for it at code 10, where the 3 sigma
offset of the electrical table moves OUT by a tenth of a volt or more beyond the 0.65 to 2.65 V span.
Chopped readings remove it.

Chopped readings
----------------

Set CHOP_EN high to get chopped readings. In ON the sequencer swaps PHASE every H cycles and holds
READY low for the first S cycles of every phase, the first direct phase included. In the direct phase
(PHASE low) A1 reads INP, and in the crossed phase A2 does. Take one sample of OUT in each phase while
READY is high and form the reading

.. code-block:: text

   reading = (OUT direct - OUT crossed) / 2

which is the gain times INP - INN. The offsets of the four op-amps and of both resistor networks, the
error of REF, the common-mode error and the noise below the chopping rate do not change sign with the
phase, so they cancel. Gain error, the settling left at READY and the charge that the switches inject
into your source remain. OUT is not demodulated inside the macro and steps by up to 2 V at each swap,
which READY covers.

.. list-table::
   :header-rows: 1

   * - GAIN
     - READY low for S
     - Phase length H
     - PHASE period
   * - 00
     - 28 cycles (2.8 us)
     - 38 cycles (3.8 us)
     - 7.6 us
   * - 01
     - 56 cycles (5.6 us)
     - 66 cycles (6.6 us)
     - 13.2 us
   * - 10
     - 100 cycles (10.0 us)
     - 110 cycles (11.0 us)
     - 22.0 us

S covers the slowest settling to within 1 mV after a swap at any sign-off corner or crossing of the
corners by 0.5 us or more, and at code 10 it is longer still, so that the chopped reading holds its
common-mode rejection at slow and hot. H is S plus 10 cycles, so READY is high for 1 us of every
phase. A change of CHOP_EN or GAIN in SETTLE or ON returns the sequencer to SETTLE with READY low and
PHASE direct on the same clock edge. The chopped rows of the electrical table (chop_offset,
chop_error, chop_cmrr and chop_ready) hold the readings at code 10, sampled where READY rises, and
the second table gives the settling after a swap and the noise of one reading at each corner.

The noise of a chopped reading is an estimate. ngspice has no periodic noise analysis, so the noise
bench weights the output density of ``.noise`` by sin^2(pi f tau) for two samples tau = H cycles
apart, which removes the flicker below the chopping rate, and refers the result to the input at the
code's gain.

At each swap the gates of the switches couple a short kick into your source. With the bench's 100 Ohm
on each input, INP and INN move by about 10 mV for a few nanoseconds, and OUT goes under half a
millivolt beyond its step (chop bench of the sign-off run of |run|, extracted first stage). The
second table gives these figures at each corner. A lower source
impedance makes the kick smaller.

The chopper's switches are hv NMOS alone, about 240 Ohm each at 3.0 V, slow and cold (a scratch run
of the switch alone), and stay in series with the inputs with chopping off. INP and INN meet no junction to VDDA, so a live sense line
draws only leakage while VDDA is absent (row inputs_without_vdda). CHOP passes a level shifter that
holds the direct phase while DVDD is absent, and a break-before-make stage that keeps both gate lines
low for 10 ns or more around each swap (row chop_gap), so INP never meets INN.

.. figure:: wigsa_chop.png
   :alt: OUT, PHASE and READY over a crossed and a direct phase

   One crossed and one direct phase at code 10, tt, with +9 mV at a common mode of 1.1 V. OUT and
   PHASE come from the chop bench of the sign-off run of |run|, extracted first stage, with CHOP
   driven by a bench source. READY is drawn where the sequencer raises it, S cycles after each swap.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDA
     - 3.0 to 3.6 V
   * - DVDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Input common mode
     - 0.8 to 1.4 V
   * - Input difference
     - -50 to +50 mV
   * - REF
     - 1.65 V
   * - OUT load
     - up to 5 pF
   * - IBIAS
     - 10 uA into the pin
   * - CLK
     - 10 MHz

REF must never rise more than a diode drop above VDDA, or must be limited to well under 1 mA, because
the PMOS junctions of the REF switches conduct into VDDA. Treat this as an absolute maximum rating.

The macro is signed off at three corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDDA
     - Temperature
     - rppd, MIM and HBT
     - DVDD
   * - tt
     - typical
     - 3.3 V
     - 27 C
     - typical
     - 1.2 V
   * - ss_cold
     - slow
     - 3.0 V
     - -40 C
     - worst case
     - 1.08 V
   * - ff_hot
     - fast
     - 3.6 V
     - 125 C
     - best case
     - 1.32 V

Rows that name a supply (VDDA 3.0 V or 3.6 V) are also run at both supply ends of each corner.

Electrical characteristics
--------------------------

The tables below are generated by ``make tables`` from the reports of a whole ``signoff run``. Each row
carries the specification's limit. Worst is the worst figure over the corners, the supply ends where
the row has them, and the 30 fixed-seed mismatch samples where the row has them. Where names its
corner and sample. Margin is the distance from the worst figure to the nearer limit in the row's unit,
and it is negative for a missed row. Spread gives the least and greatest figure over every run of the
row. Source says which netlist was simulated. Every transistor bench simulates the first stage from
its drawn layout, extracted with capacitance by Magic with each transistor's fingers merged into one
instance, and every other block from its SPICE schematic.
The model row compares the real-number model with that circuit, and the sequencer rows come from RTL
simulation and the routed netlist. Stretch rows are printed and gate nothing.

.. include:: electrical.rst

Noise figures come from ``.noise``. The second table has no mismatch except the input offset, whose
mean and sigma are taken over the dc bench's 30 samples at each corner.

Wake-up
-------

The sequencer runs from CLK and starts in OFF. PD passes a two-flop synchroniser that resets to PD
asserted, so a reset never wakes the macro, and a low VDDA_OK acts as PD. A high PD returns every
state to OFF, and RST_N low forces OFF at once.

.. list-table::
   :header-rows: 1

   * - State
     - BIAS_EN
     - CLAMP
     - READY
     - PHASE
     - Leaves when
   * - OFF
     - 0
     - 1
     - 0
     - 0
     - the synchronised PD is low
   * - WAKE
     - 1
     - 1
     - 0
     - 0
     - after 30 cycles (3.0 us)
   * - SETTLE
     - 1
     - 0
     - 0
     - 0
     - after 60 cycles (6.0 us)
   * - ON
     - 1
     - 0
     - 1, or 0 for the first S cycles of a phase while chopping
     - toggles every H cycles while chopping
     - PD is high, or GAIN or CHOP_EN changes

In WAKE the bias is on and OUT is held at the REF pin, while the output op-amp A3 wakes as a follower
of the internal reference REFB, with its output apart from OUT. When CLAMP falls the clamp opens, the
output switch joins A3 to OUT, and about 50 ns later the follower's switches let A3 take OUT from REF
to its value. READY rises once SETTLE has counted out. The counts are the parameters WAKE_CYCLES and
SETTLE_CYCLES of wigsa_seq. The SETTLE count covers the slowest change of code, from 00 to 10 with a
1.8 V step at OUT, which settles within 5 mV in 5.0 us at ff_hot, plus 1 us. Read OUT only while READY
is high. The times from PD release to clamp release and to READY, the settling time and the REF pin
currents at each corner are in the second table above.

When PD rises, A3 first walks OUT back to REFB for about 0.3 us. Then the clamp closes and A1 and A2
power down, while A3 and the REF buffer stay up until V1 and V2 have fallen back toward REF and then
fade out with the bias over about 0.5 us. The order comes from analog delays in the macro, so it also
holds when RST_N or a loss of DVDD forces OFF. The clamp closes whenever BIAS_EN is low, whatever
CLAMP reads, so OUT never floats with every amplifier down. OUT therefore reaches REF before the
clamp closes, and the macro draws its power-down current about 1 us after PD rises.

The REF pin carries these currents through 1 kOhm from 1.65 V. The largest figures come from the
release bench of the sign-off run of |run|, on the schematic with the first stage extracted, over its
54 runs: -90%, 0 and +90% of full scale in every code at 0.8 and 1.4 V of common mode, at tt, ss_cold
and ff_hot. The bench ramps the supplies into OFF and rests there 4 us before BIAS_EN rises.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - State
     - What flows
     - Largest figure
   * - OFF
     - the resistor network settling after the supply ramp; every amplifier is off and OUT sits on
       the pin through the clamp
     - 1.00 uA after 4 us of rest, still falling (ss_cold, code 00, +90%, 0.8 V)
   * - WAKE
     - the amplifiers' wake, through R2 and the REF buffer's input, for some 0.5 us after BIAS_EN rises
     - 10.4 uA (ss_cold, code 10, -90%, 1.4 V)
   * - release
     - the clamp gates' charge as they ramp over about 10 ns
     - 3.0 uA (tt, code 01, -90%, 1.4 V)
   * - entry
     - the fall of V1 and V2 and the fade of A3, through R2
     - 13.7 uA (ss_cold, code 10, +90%, 0.8 V)

Once the macro is awake, REF drives only gates. With a source impedance Rs your REF pin moves by Rs
times the REF pin current, and OUT moves with it while CLAMP is high. The benches drive REF through
1 kOhm.

.. figure:: wigsa_release.png

   OUT, the REF pin and the current into it from OFF through WAKE, release, ON and entry at code 00,
   -90% of full scale and 0.8 V of common mode (release bench of the sign-off run of |run|, tt,
   extracted first stage), from 0.5 us before BIAS_EN rises.

VDDA and DVDD can come up or go down in either order. While DVDD is absent, a detector on VDDA holds
the macro off. While VDDA is absent and DVDD is steady, VDDA_OK reads low and the sequence starts
only once VDDA is up. A fast DVDD ramp with VDDA absent can pulse VDDA_OK high, so hold RST_N low until
DVDD has settled.

.. figure:: wigsa_wake.png
   :alt: OUT, REF, CLAMP and READY against time during wake-up

   Wake-up at tt with Vcm 0.8 V and +50 mV, then 1.4 V and -50 mV from 18 us. PD is released at 4 us.
   Wake bench of the sign-off run of |run|, extracted first stage, sequencer RTL in ngspice.

Typical curves
--------------

.. figure:: wigsa_dc.png
   :alt: DC transfer and its residual from a straight line

   DC transfer at tt at both ends of the common-mode range (top), and its residual from a straight
   line fitted over +-50 mV (bottom). dc bench of the sign-off run of |run|, extracted first stage.

.. figure:: wigsa_ac.png
   :alt: Differential and common-mode gain against frequency

   Closed-loop differential and common-mode gain at ss_cold, the corner of the bandwidth row, at both
   ends of the common-mode range. ac bench of the sign-off run of |run|, extracted first stage. The
   run has no AC run at tt without mismatch.

.. figure:: wigsa_noise.png
   :alt: Output noise density against frequency

   Output noise density at tt from ``.noise`` at both ends of the common-mode range. noise bench of
   the sign-off run of |run|, extracted first stage.

The real-number model
---------------------

model/wigsa_model.sv holds the module wigsa_model for your chip's Verilator runs. Its ports are named
as the macro's pins.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Use
   * - CLK
     - input logic
     - time step, one update on each rising edge
   * - INP, INN, REF
     - input real
     - input and reference voltages in V
   * - BIAS_EN, CLAMP
     - input logic
     - as the macro's pins
   * - GAIN_SEL[1:0]
     - input logic
     - the synchronised gain code, as the macro's GAIN_SEL1 and GAIN_SEL0
   * - CHOP
     - input logic
     - the chopper phase, high while the inputs are crossed
   * - OUT
     - output real
     - output voltage in V

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
   * - STAGE1_GAIN_CODE0 to 2
     - V/V
     - first-stage gain at codes 00, 01 and 10
   * - POLE_HZ_CODE0 to 2
     - Hz
     - first bandwidth pole at each code
   * - SECOND_POLE_HZ_CODE0 to 2
     - Hz
     - second pole at each code
   * - DELAY_S_CODE0 to 2
     - s
     - excess delay at each code
   * - DIFF_GAIN
     - V/V
     - difference-stage gain
   * - OFFSET_V
     - V
     - first-stage offset, referred to the input
   * - DIFF_OFFSET_V
     - V
     - difference-stage offset, referred to its input, so divided by the first-stage gain at the input
   * - NOISE_V_RTHZ
     - V/rtHz
     - input-referred white noise density
   * - WAKE_S_CODE0, _CODE1, _CODE2
     - s
     - time in which the gap from REF to the settled path shrinks to 0.5% after clamp release, at each
       code, fitted so that OUT enters 0.5% of its step when the transistors' OUT does
   * - STEP_S
     - s
     - CLK period
   * - SEED
     - int
     - seed of the noise generator

OUT equals REF while CLAMP is high or BIAS_EN is low. Otherwise the model follows REF plus the
selected code's STAGE1_GAIN times DIFF_GAIN times the input difference with its offsets and noise,
through that code's two poles and excess delay, so its phase follows the transistors' up to the
bandwidth. Code 11 reads as 00. While CHOP is high the input difference changes sign and the offsets
do not, so the model's chopped reading is its gain times the input. The noise is white up to half the step rate and comes from a seeded generator, so a
run repeats exactly for one SEED. After CLAMP falls, OUT starts at REF and the distance to its settled
value decays exponentially to 0.5% in the selected code's WAKE_S. Note that the pole, noise and wake coefficients are
computed from STEP_S, so your CLK period must equal STEP_S.

The defaults are the model bench's figures at tt. The model bench (tcl/model_bench.tcl) takes them at
each corner from block simulations of the sign-off netlist and writes them as localparams into
model_params.svh in its run folder (build/signoff/wigsa/spec/model/CORNER/), from which you can take
the parameters of another corner. The model_gain rows hold the model's gain against the transistor
circuit at each code, the model_phase rows its phase up to the bandwidth, and model_chop its chopped
slope at code 10.

This wrapper compiles with ``verilator --binary --timing`` (Verilator 5.046) and prints OUT near
2.65 V, 5 us after the clamp release::

   `timescale 1ns/1ps
   module top;
     logic clk = 0;
     logic bias_en = 0, clamp = 1;
     real inp = 1.125, inn = 1.075, vref = 1.65, out;

     always #5 clk = ~clk;

     wigsa_model #(.STEP_S(10.0e-9), .SEED(7)) amp (
       .CLK(clk), .INP(inp), .INN(inn), .REF(vref),
       .BIAS_EN(bias_en), .CLAMP(clamp), .GAIN_SEL(2'b00), .CHOP(1'b0), .OUT(out));

     initial begin
       #100 bias_en = 1;
       #3000 clamp = 0;
       #5000 $display("OUT = %f", out);
       $finish;
     end
   endmodule

Layout
------

The first stage (both input buffers, the 50-unit gain string, the five tap switches, the lead
capacitors and the input chopper) is drawn from the kit's device generators in Magic. Each input pair is common-centroid in
its own n-well tied to its source, and the two op-amps mirror each other about the centre line. The
string's units share one row with a dummy at each end. The units that are Ra in any code sit in the
middle and the units that change role between codes are placed in pairs about the centre, so the
centroids of Rb1 and Rb2 lie within 0.02 unit pitch (0.11 um) of each other at every code, as the
layout script prints. The tap switches sit between the string and the lead capacitors, and the
chopper's four switches in a row above the lead capacitors, mirrored about the centre line. The
configuration signoff/wigsa_stage1.toml holds the cell to the kit's DRC, LVS and a capacitance
extraction, and to its own cm_overshoot row. The cell measures 647 um by 123 um (79426 um2, from the
area figure of the sign-off run named in the electrical table). The other blocks are simulated from
their schematics and are not drawn.

.. figure:: wigsa_stage1_layout.png
   :alt: Layout of the first stage

   The first stage as drawn by layout/wigsa_stage1.tcl, rendered by ``make layout-png``.
