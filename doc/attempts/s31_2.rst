S31, attempt 2: a 40 um pair on a 2.5 times tail
================================================

After attempt 1 lost its gain range at 85 C for lack of tail headroom, we ran the pair at a lower
current density and a smaller tail ratio, so that its gm still grows with the gain current when hot.

Circuit
-------

The gain cell of commit 7320604: a half pair of 40/40 um (sg13_lv_nmos at 0.13 um, 10 fingers) on
one tail of 15 units of 5/0.5 um, 2.5 times a gain reference of 6 units. The rest of the macro is
the circuit of that commit.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
   * - S31 over V_VAR 0 to 1.2 V, held codes 26 and 31 (S)
     - tt
     - -12.06 to -1.15 dB
   * - S31 over V_VAR 0 to 1.2 V (S)
     - ff_cold
     - -8.31 to +9.78 dB, K -0.94, S11 up to +23 dB
   * - R at x, gain codes 16 and 31 (S)
     - 85 C
     - -5.0 and -10.2 ohm
   * - R at x at gain code 16 with a 36-unit tail (S)
     - not recorded
     - -6.2 ohm, against -11.4 ohm with 15 units

Run
---

S31 is from the sp bench at tt and ff_cold on the schematic of commit 7320604, 2026-12-22. The
figures of R at x are from runs on the same circuit, which the design notes record without the
bench's name, and the corner of the 36-unit tail is not recorded. The figures are the ones recorded
then in the design notes, section Gain cell and S31. They were not run again.

Outcome
-------

The load oscillated at ff_cold. At -40 C gain code 31 drives the load's resistance below -Re(Z22),
about -40 ohm. At tt the ends of the tuning range still sat below the window, and the trim reference
no longer put the load at resonance at V_VAR 0.6 V (\|S31\| -7.7 dB there, with the peak of -1.15 dB
at 1.2 V), so the gain step ran to code 31 at every corner. The 40 um pair also added about 22 fF at
y, which moved the held phase code from 15 to 26 at tt. The cell was not kept.
