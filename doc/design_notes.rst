WIGSA design notes
==================

These notes keep each design failure met while the transistor-level circuit was built, with its
cause and the fix that went in. Every figure is from the schematic. Figures before a fix come from
plain ngspice design runs of scratch decks at the corner given, which are not kept. Figures after a
fix that name a row come from the CI run of commit e0179d8 (``signoff run signoff/wigsa.toml``), and
the others from the same scratch design runs.

Op-amp and first stage
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Loaded loop gain gm1 R1 gm6 only 0.19 S at tt, short of the 0.3 S that the first stage's gain
       needs.
     - The input pair ran at a gm/Id near 12 instead of in weak inversion, and a 2 um NMOS mirror
       limited the first-stage output resistance.
     - Input pair widened to 160 um at L 2 um, mirror lengthened to 4 um, second-stage NMOS shortened
       to 1 um. The loop gain reads 0.35 S at ff_hot.
   * - Unity-gain bandwidth 7.5 MHz in the first cut, under the 8 MHz that the slow-corner
       bandwidth needs.
     - The same low gm/Id.
     - The wider pair, and the Miller capacitor trimmed from 2.4 to about 2 pF.
   * - Phase margin of A3 only 48 degrees at tt.
     - The input capacitance of A3 at M against R1 parallel R2 (20.8 kOhm) puts a pole near 8 MHz,
       close to the 3.5 MHz crossing.
     - A 0.5 pF lead capacitor across R2 and a matching one across R4, so P and M stay balanced. These
       two capacitors are an addition to the planned difference stage.
   * - Common-mode loop of the first stage at 54.9 degrees at tt with 0.5 pF lead capacitors.
     - Rb against the input capacitance at N1 and N2, as the design review expected, was not fully
       cancelled by 0.5 pF.
     - Cl1 and Cl2 raised to about 1 pF. The loop reads 64.8 degrees at tt and 59.7 at ff_hot (row
       pm_buffer, CI run).
   * - Input noise density above its budget (17 nV/rtHz white, flicker corner near 15 kHz, against 14
       nV/rtHz and 2 kHz).
     - About three quarters of the 1 kHz flicker noise comes from the NMOS mirror, not the input pair.
     - Not fixed. The dynamic range still meets 66 dB at every corner (67.1 dB at ff_hot is the
       lowest, row dynamic_range, CI run). Source degeneration of the mirror is the next step if margin is needed.

Bias, level shifters and clamp
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Level-shifter paths between VDDA and VSS had off devices of L 0.45 um.
     - First sizing used minimum length for the pull-downs and buffers.
     - Pull-downs and output buffers moved to L 1 um.
   * - After that move the pull-down beat the latch PMOS by only 3.8 times at ss, -40 C, 1.08 V.
     - The longer NMOS has a higher threshold.
     - Pull-down widened to 16 um in two fingers, 6.7 times the latch current. With 3 sigma threshold
       mismatch the shifter still flips down to a DVDD of 0.85 V.
   * - OUT rose 655 mV above REF while CLAMP was high (wake bench at tt with OUT clamped to REFB).
     - A4 wakes in WAKE and its PMOS load conducts before its NMOS driver, so REFB, and OUT through
       the clamp, was thrown up.
     - The clamp ties OUT to the REF pin while CLAMP is high, and REFB to REF only while BIAS_EN is low.
       OUT now stays within 2.4 mV of REF at tt and 4.3 mV at ss_cold (row clamp_hold, CI run).

Open observations
-----------------

At the clamp release OUT first dips below REF (29 mV at tt, 33 mV at ss_cold, 18 mV at ff_hot, read
from the wake waveforms of the CI run) before A3 slews it to the plateau, so the handover is not yet the single slew that the
architecture asks for. A3 starts from full power-down at that moment, and which of its devices leads is
not yet isolated. The dip costs no settling margin (3.66 us worst against 10 us) and no row reads it.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The dc and ac benches lost 3 of 30 mismatch samples at ss_cold to a failed operating point, and
       the wake bench's operating point at ss_cold fell back to a transient.
     - The rppd model leaves internal nodes singular at -40 C.
     - A 1 TOhm shunt on every node (``rshunt=1e12``) in the simulator options of the sign-off
       configuration, so every bench gets it.
   * - The nominal DC CMRR read 93 dB at tt in one run and 105 dB in the next.
     - The default reltol let the operating point at the first point of the common-mode sweep sit
       about 30 uV off, which is the size of the whole 100 mV step.
     - ``.option reltol=1e-6 vntol=1e-9`` in the awake fixture shared by the dc, ac and noise benches.
   * - The noise bench gave no figure.
     - The input source of ``.noise`` had no AC value, and figures were read from another plot.
     - The source carries ``ac 1``, and figures pass between plots as control variables.
   * - The bias bench read the power-down current as zero.
     - It added the sink sources' current to the VDDA current, which already carries it.
     - The figure is the VDDA current alone.
   * - The sequencer's bridge outputs start low, so the wake bench's operating point sees CLAMP low.
     - d_cosim outputs are 0 until the RTL's reset acts, about 1 ns into the run.
     - None needed. The bias is off in that operating point, and the first clock edges set CLAMP.
