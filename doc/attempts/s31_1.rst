S31, attempt 1: a wider gain cell pair
======================================

The row s31 asks for -5 to -1 dB at 2.44 GHz at every V_VAR point and every corner. The first cut
of the gain cell at y, a half pair of 24/24 um on a tail of twice the gain current, gave -14.15 to
-9.08 dB at tt with the held codes 15 and 31, so we needed more negative conductance at y.

Circuit
-------

The half pair of negative_conductance was widened to 32/32 um (sg13_lv_nmos at 0.13 um) and its
tail raised to three times the gain reference current. The rest of the macro was the circuit of
commit 1c5d9f5. No commit holds this cell on its own, because commit 7320604 replaced it with
attempt 2.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Value
   * - S31 over V_VAR 0 to 1.2 V, held codes 21 and 31 (S)
     - tt
     - -11.84 to -0.11 dB
   * - R at x, gain codes 16 and 31 (S)
     - 85 C
     - -4.1 and -5.4 ohm

Run
---

S31 is from the sp bench at tt on the schematic, in the working tree between commits 1c5d9f5 and
7320604 on 2026-12-22. R at x is from a run at 85 C on the same tree, which the design notes record
without the bench's name. The figures are the ones recorded then in the design notes, section Gain
cell and S31. They were not run again.

Outcome
-------

S31 fell below the window at the ends of the tuning range, where the load is far from resonance,
its reflection is near unity, and S31 is the two circulator passes alone (about -11.8 dB). At 85 C
the tail's drain sat near 0.09 V against the 0.15 V it needs, so the gain code moved R by only
1.3 ohm. The cell was not kept.
