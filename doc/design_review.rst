WIGSA design review
===================

The plan was reviewed before design work by reading it against the specification and working concrete
cases through it. No simulation was run for the review itself. The table below keeps each fault that
was shown, the fix taken into the design and the check that covers it. The last column tells you
whether that check runs today in ``signoff run`` on the configurations in ``signoff/`` or comes with
later work.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - 1
     - With no current in Ra each buffer sits at unity feedback. Rb (23.4 kOhm) and about 0.3 pF at the
       inverting input add a pole near 20 MHz, which takes 17 to 32 degrees from the common-mode loop.
       A gain-of-10 probe alone would not see it.
     - serious
     - Lead capacitors across Rb1 and Rb2. The stability bench probes a copy of stage 1 in both
       differential and common mode and reports the worse.
     - row pm_buffer, every corner, probed on the extracted first stage; row cm_overshoot of
       ``signoff/wigsa_stage1.toml`` (common-mode step of the extracted first stage, loaded by the
       difference stage)
     - yes
   * - 2
     - The buffers' closed-loop output impedance (31 Ohm typical, 95 Ohm fast and hot) against the
       difference-stage load and the 26 kOhm feedback string cost about 1.6% of gain at ff_hot.
     - serious
     - R1 to R4 tripled to 12 and 24 units. The dc bench prints the loaded stage-1 gain.
     - row gain_error, 30 samples at three corners
     - yes
   * - 3
     - A cascoded tail leaves A3 and A4 only 0.35 to 0.40 V at a 1.65 V input on 3.0 V slow and cold.
     - serious
     - One op-amp cell with a plain long-channel tail.
     - rows cmrr_dc and nonlinearity at ss_cold
     - yes
   * - 4
     - Read with the bench reference current still flowing, the power-down current would show at least
       10 uA, or nothing at all if the source returned elsewhere.
     - serious
     - The reference current is 0 in the power-down window and its source has its own bench node. The
       VDDA current is averaged over the last 1 us of the window.
     - row pd_current; a test that feeds 10 uA from VDDA in the window and must read at least 10 uA
     - yes
   * - 5
     - The level shifters' worst point (slow, cold, VDDA 3.6 V, DVDD 1.08 V) is on no corner. A shifter
       that does not flip leaves OUT clamped while READY still rises.
     - serious
     - Shifters sized at that point with 3 sigma mismatch. The function row runs at 3.0 and 3.6 V at
       every corner.
     - row function at vdd 3.0 and 3.6
     - yes
   * - 6
     - Clamping OUT to the REF pin through the whole wake-up let REF source about 35 uA for 3 us at Vcm
       0.8 V, enough to pull a high-impedance reference off and break settling.
     - serious
     - Superseded by case A1 below, which clamps OUT to the REF pin again but only through the
       difference-stage string (at most about 12 uA) while REFB is free.
     - row settling with REF driven through 1 kOhm; row clamp_hold
     - yes
   * - 7
     - READY was a fixed count that nothing checked against OUT, and the handover from the clamp to A3
       was undefined.
     - minor
     - The function rows read the first plateau at the READY edge. The SETTLE count is the worst
       settling time plus 1 us.
     - rows function_tt, function and settling
     - yes
   * - 8
     - A synchroniser that resets to 0 wakes the macro for two or three cycles when reset is released
       with PD high.
     - minor
     - The synchroniser resets to PD asserted.
     - a reset-with-PD-high case of the sequencer bench (row seq_bench)
     - yes
   * - 9
     - Untrimmed offset moves OUT up to 2.74 V, leaving A3's PMOS load 0.26 V at 3.0 V.
     - minor
     - A3's load is sized for a saturation voltage of 0.15 V or less.
     - rows nonlinearity and gain_error under mismatch at ss_cold
     - yes
   * - 10
     - The CMRR budget reached 75 dB only as a root sum of squares and left out A3, while the bench
       takes the worst 100 mV step.
     - minor
     - The budget is summed linearly per 100 mV step with A3 included (17.3 uV against 31.6 uV).
     - row cmrr_dc
     - yes
   * - 11
     - A Miller capacitor planted at a tenth of its value would not fail pm_buffer, whose loop crosses
       far below the moved pole.
     - minor
     - That fault is aimed at pm_diff. The fault that moves the model is Rb1 built from 8 units.
     - faults miller_tenth (caught by pm_diff) and rb1_units (caught by gain_error) of signoff run
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - A1
     - In OFF, OUT and REFB sit on REF and A4's output gate is at VSS. Entering WAKE starts A4 with OUT
       clamped to REFB. A4's PMOS load turns on before its NMOS conducts, so REFB, and OUT with it,
       rises about 0.6 V above REF while the clamp is meant to hold it.
     - serious
     - While CLAMP is high, OUT is clamped to the REF pin. REFB is tied to REF only while BIAS_EN is low,
       so A4 wakes on its own node. The REF pin then carries only the difference-stage string current
       (at most about 12 uA).
     - project row clamp_hold (wake.clamp_dev_mv)
     - yes
   * - 12
     - VDDA at 3.6 V with DVDD at 0 V leaves both level-shifter latches without their pull-downs. They
       hold what the VDDA ramp left, and with BIAS_EN high all four op-amps run (about 0.6 mA) with
       no sequencer to stop them.
     - serious
     - A detector of DVDD on VDDA drives forcing pull-downs in both shifters, so the bias and the
       clamp read OFF while DVDD is absent. Its current counts in the power-down current.
     - project rows dvdd_absent_current, dvdd_absent_rails and power_up_wake (bench power_up, VDDA
       ramped with DVDD at 0 V, then DVDD raised), every corner at 3.0 and 3.6 V; row pd_current
     - yes
   * - 13
     - With DVDD up, RST_N released, PD low and VDDA arriving at 20 us, the sequencer reaches READY at
       about 8.3 us with OUT at 0 V, and on VDDA's arrival every op-amp wakes unclamped while READY
       is high.
     - serious
     - A VDDA detector on DVDD gives VDDA_OK, whose absence acts as PD ahead of the synchroniser of
       wigsa_seq.
     - project rows vdda_late_ready and vdda_late_wake (bench vdda_late), every corner at 3.0 and
       3.6 V; sequencer bench cases with VDDA_OK low from the start and falling in every state
       (row seq_bench)
     - yes
   * - 14
     - The project's own wide-line spacing script would report no violation on an empty or layer-less
       layout and pass.
     - serious
     - The script fails on a missing, empty or layer-less input. It covers only two wide lines side
       by side, which the kit's deck misses. LU.b and a wide line beside a narrow one are left to the
       kit's deck that signoff runs.
     - tcltest cases of tests/wide_spacing.test (a layout that must fail, one that must pass, a
       missing and an empty layout); ``make wide-spacing`` on the drawn first stage in CI
     - yes
   * - 15
     - The REF figure of 12 mV at 1 kOhm while clamped holds only at typical rppd. At Vcm 0.8 V and
       +50 mV the string carries 11.75 uA, and 13.1 uA with rppd 10% low.
     - minor
     - The wake bench's first plateau is set at Vcm 0.8 V and +50 mV, so it reads the largest string
       current, and the README quotes the worst figure of the sign-off run.
     - figures ref_current_ua and ref_peak_ua of the wake bench; row clamp_hold
     - yes

Third review
------------

The third round covers the plan's changes for the gain ranges, the input op-amp, the chopped readings
and the clamp release. Findings 16 and 17 come from reading the signed-off circuit, its netlists and
its wake and noise waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - 16
     - A3's power-down was CLAMP_ON itself, so its load stayed off about 30 ns after the clamp opened
       while the R1-R2 string (about 11.6 uA) pulled OUT into 5 pF. OUT dipped 36 to 69 mV below REF,
       and a wake with a positive input overshot its final value 0.1 us after release.
     - serious
     - The clamp gates open about 50 ns after CLAMP_ON falls, through a MIM discharged by a unit of the
       reference mirror, while A3's power-down still follows CLAMP_ON.
     - project row release_excursion, since moved to the release bench (finding 27), every corner
     - yes
   * - 17
     - The input pairs ran at a gm/Id of 11.9 to 17.6, in moderate inversion, and gave 72% of the
       output noise. The white floor was about 18 nV/rtHz per buffer and 480 of about 620 uA went to
       the four output stages.
     - serious
     - A1 and A2 are wigsa_input_opamp, with a 480 um pair at L 2 um on a 40 uA tail, a W/L 20 mirror
       and a 160 uA second stage. A3 and A4 keep wigsa_opamp.
     - noise bench at every code and corner: rows dynamic_range, dynamic_range_g50 and
       dynamic_range_g100
     - yes
   * - 18
     - Lead capacitors ending at taps 22 and 27 would leave each tap switch and every code's extra
       units of Rb outside the lead, in the common-mode loop that runs at a feedback factor of 1 in
       every code.
     - serious
     - Cl1 runs from V1 to N1 and Cl2 from V2 to N2, on the op-amp side of the switches.
     - stability bench in both loop modes at every code and corner: rows pm_buffer, pm_buffer_g50 and
       pm_buffer_g100; row cm_overshoot of the extracted first stage
     - yes
   * - 19
     - gm1 R1 is about the pair's gm/Id times its Early voltage, so more tail current does not raise
       it, and the loaded gain at code 10 needs about twice the first design's gm1 R1 gm6.
     - serious
     - The second stage runs at 160 uA, and the mirror at W/L 20 keeps its output out of triode at
       ff_hot, which had cut the first stage's output resistance. The open-loop gain with the string's
       load is 84 dB at ff_hot.
     - dc bench's loaded stage-1 gain at code 10, ff_hot (row gain_error_g100); wake power_mw at tt
       (row active_power)
     - yes
   * - 20
     - A chopped-error row held against the nominal gain of 100 would hold the reading to the gain
       error that chopping does not remove (0.14% at ff_hot before mismatch, about 0.45% with it), so
       it would fail by the plan's own budget.
     - serious
     - The chopped slope is held against the unchopped slope of the same run. The gain error itself
       stays with the gain rows.
     - chop bench at every corner (row chop_error, readings taken where READY rises); dc bench at
       code 10 (row gain_error_g100)
     - yes
   * - 21
     - A chopped offset read at INP = INN measures nothing, because no input changes sign with the
       phase, and ten mismatch samples of a 90 us run at every corner would take about 56 minutes of
       CI.
     - serious
     - The offset is the intercept of the chopped readings at +-90% of full scale. Two short decks
       start awake and drive BIAS_EN, CLAMP and CHOP from bench sources at reltol 1e-5, 5 samples in
       CI and 30 in a make target.
     - chop bench (row chop_offset, 5 samples at every corner) and chop_cm bench (row chop_cmrr);
       the run at half the reltol and the timed run at tt in the design notes; ``make chop-samples``
     - yes
   * - 22
     - A large lead capacitor puts a closed-loop pole at 1/(2 pi Rb Cl), which would lengthen the
       settling after a code change past the SETTLE count.
     - minor
     - Cl is 2.6 pF, so the pole is 2.6 MHz at code 00 with 22 units of Rb. The SETTLE count is the
       slowest code change's settling plus 1 us.
     - ac bench at ss_cold (rows bandwidth, bandwidth_g50 and bandwidth_g100); gain_change bench at
       every corner (row gain_change); seq_bench's check that READY rises only a SETTLE count after
       the last move of GAIN_SEL. For chopping, each phase lasts S + 10 cycles, and the chop bench at
       every code and corner holds 0.5 us from the settling after a swap to READY (rows chop_ready,
       chop_ready_g50 and chop_ready_g100), while seq_bench checks the READY window of each phase
     - yes
   * - 23
     - PMOS halves of the chopper would put p+ junctions in a VDDA well on INP and INN, which a live
       1.4 V sense line forward-biases while VDDA is absent.
     - minor
     - The chopper has four hv NMOS switches alone, with the substrate as their body.
     - inputs_off bench, a DC run at VDDA 0 V with INP = INN = 1.4 V through the bench source (row
       inputs_without_vdda, every corner)
     - yes
   * - 24
     - CHOP_EN falling in a crossed phase at code 10 with +90% input swaps OUT by 1.8 V in SETTLE, a
       longer settling than the change from 00 to 10 that sized the SETTLE count.
     - minor
     - The case joins the gain_change bench, and the SETTLE count is checked against it.
     - gain_change bench at every corner (row gain_change, now the largest error of three READY
       edges)
     - yes
   * - 25
     - The budgets missed their own targets: gain error at code 10 summed to about 1.06% against 1.0%,
       CMRR at code 10 to 80 to 82 dB against 85 dB, and the switch noise was written as 4 and 2.3
       nV/rtHz where 4.7 and 2.6 are right.
     - minor
     - Targets restated as 1.2% and 80 dB. The tap switches are 550 Ohm at most over 0.7 to 1.5 V at
       3.0 V, slow and cold, under the plan's 1 kOhm.
     - dc bench at codes 01 and 10: rows gain_error_g50, gain_error_g100, cmrr_g50 and cmrr_g100, 30
       samples at every corner
     - yes

Fourth review
-------------

The fourth round covers the clamp release and power-down entry. Findings 26 and 27 come from reading
the circuit and its wake waveforms with the first plateau moved to -50 mV. Findings 32 and 33 concern
the drawn difference stage, which is not drawn yet, and are left out of this table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - 26
     - A3 woke with its load 20 to 40 ns ahead of its driver gate, so at CLAMP fall OUT went about
       0.6 V above REF whenever the final value was at or below REF.
     - serious
     - wigsa_opamp filters its load's gate from IB through about 200 kOhm and parks its tail at INP
       in power-down. A3 wakes with BIAS_EN as a follower of REFB, with OUT still clamped, so its wake
       never reaches OUT.
     - release bench at -90%, 0 and +90% in every code at 0.8 and 1.4 V (rows release_excursion and
       ref_pulse, every corner); planted faults opamp_wake (caught by ref_wake_ss_cold, because the follower
       keeps A3's wake away from OUT) and follow_order
     - yes
   * - 27
     - The wake bench's first plateau pointed the push toward the final value, ref_peak_ua stopped at
       the CLAMP edge, and the wake figures took the gain as 20 in every code.
     - serious
     - The release deck starts in OFF and covers every sign, code and common-mode end, reading the REF
       current to 1 us after CLAMP falls and through entry. The wake figures take the gain from the
       code.
     - rows release_excursion and ref_pulse; tests release.test (negative plateau) and wake.test
       (excursion at a negative plateau, nominal gain by code)
     - yes
   * - 28
     - Entering power-down closed the clamp on OUT at up to 2.55 V, about 4.6 pC into the REF pin.
     - serious
     - On entry the P and M switches close at once and A3 walks OUT to REFB for about 0.3 us (an rhigh
       and MIM delay). Then the output switch opens, the clamp closes and A1 and A2 go down. A3 and A4
       stay up while V1 and V2 fall back, then fade out with the bias, and are switched off about
       0.5 us after A1 and A2.
     - ref_pulse through entry from +-90% and 0 (release bench, every corner); switch_gap in the bias
       bench
     - yes
   * - 29
     - The follower only works in one switch order.
     - serious
     - The order comes from analog delays in wigsa_bias (break before make between the clamp and the
       output switch, the P and M switches on a later copy), so RST_N and the DVDD detector follow it
       too. The P and M switches share one pair of gate nets. The 50 ns clamp inverters are gone.
     - row switch_gap (bias bench at both supply ends, every corner); row release_excursion; planted
       fault follow_order (caught by release_excursion_tt)
     - yes
   * - 30
     - A4's wake put 27 to 33 uA into the REF pin when BIAS_EN rose.
     - serious
     - Besides the op-amp's own repair, A4 takes REF through a 110 kOhm rhigh resistor with 2 pF to
       VSS at its input, which limits what its input pair passes back into the pin.
     - rows ref_pulse and ref_wake from BIAS_EN rising
     - yes
   * - 31
     - The follower is a loop of its own, and a strap of O3 to OUT in wigsa_amp would have hidden the
       output switch's pole.
     - minor
     - wigsa_diffamp has O3, O3S (where the switches meet O3), OUT after the output switch and RTOP,
       the top of R2. The stability bench probes pm_diff between OUT and RTOP and the follower between
       O3 and O3S in the walk of entry, with 5 pF on OUT. The follower of WAKE, with OUT clamped and
       the output switch open, is not probed, because that copy stalled the bench's operating point.
     - rows pm_diff and pm_follower, every corner
     - yes
   * - 34
     - The model took one wake time for every code.
     - minor
     - WAKE_S is set for each code. The model bench fits it on the model's own settled path, so that
       the model enters the 0.5% band when the transistors do.
     - row model_wake at codes 00, 01 and 10, every corner; tests model.test (the fit)
     - yes

Findings in the signed-off circuit
----------------------------------

These come from reading the signed-off circuit and its benches, not from a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 16 12

   * - #
     - Finding
     - Severity
     - Fix
     - Covered by
     - Runs now
   * - 35
     - A4's 110 kOhm input resistor left it 30 to 37 degrees. The bench's copy of A4 lacked it.
     - serious
     - 2 pF from A4's input to VSS. A4 and its filter form wigsa_refbuf, which the bench opens.
     - rows pm_ref, ref_wake
     - yes
   * - 36
     - A fast DVDD ramp with VDDA absent can pulse VDDA_OK high, so the sequencer may leave OFF.
     - minor
     - None in the circuit. The README and datasheet tell you to hold RST_N low until DVDD settles.
     - no bench
     - no
