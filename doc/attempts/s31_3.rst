S31, attempt 3: a band-limited half pair
========================================

Attempt 2 showed that a cell strong enough for the window at tt oscillates at ff_cold, and that a
negative conductance reaching down to DC pulls the admittance at x negative at 0.5 GHz. We therefore
band-limited the cell and sized it for stability at ff_cold first.

Circuit
-------

The gain cell of commit 3d3b678, which the macro still holds: a source-coupled half pair with split
tails of 3 units each joined through 150 fF (cap_cmim, 10 by 10 um), so the negative conductance
fades below about 1 GHz. The common gate is biased from an rhigh divider at 0.6 VDD for tail
headroom. It was tried in two sizes:

a. pairs of 40 um, with the trim reference fixed at the design's own code 16;
b. pairs of 16/16 um (sg13_lv_nmos at 0.13 um) with a 37.5 fF cap_cmim pad at y that stands in for
   the larger first-cut pair's capacitance, the size that was kept.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Size
     - Figure
     - Corner
     - Value
   * - a
     - S31 over V_VAR 0 to 1.2 V (S)
     - tt
     - -8.1 to -2.8 dB, range 174 degrees, K 2.9
   * - a
     - least K from gain code 8 up (S)
     - ff_cold
     - -0.38 to -0.73
   * - b
     - S31 over V_VAR 0 to 1.2 V, held codes 16 and 31 (S)
     - tt
     - -26.3 to -16.5 dB, K 3.89
   * - b
     - S31 over V_VAR 0 to 1.2 V, held codes 6 and 31 (S)
     - ff_cold
     - -18.7 to -12.0 dB, K 3.67
   * - b
     - S31 over V_VAR 0 to 1.2 V, both codes held (E)
     - tt
     - -18.3 to -11.4 dB
   * - b
     - S31 over V_VAR 0 to 1.2 V, both codes held (E)
     - tt, ff_cold, ss_hot, ss_cold
     - -18.18 to -11.26, -8.43 to -3.28, -17.91 to -15.43 and -13.86 to -13.29 dB

Run
---

Size a was run by hand with the sp testbench deck at tt and ff_cold on the schematic, on the tree of
2026-12-22 before commit 3d3b678, which holds size b. No commit holds size a. The schematic figures
of size b are from the sp bench at tt and ff_cold on the schematic of commit 3d3b678. The first
extracted figure is from the clean-clone ``.ci/run`` at commit 1ea5a9a (2026-12-23), and the last
row is from run B of the README, ``signoff run`` of signoff/comshift.toml at commit 52adc11
(2026-12-24), both on the extracted core with pMOS varactor pairs. The schematic figures are the
ones recorded in the design notes, section Gain cell and S31, and were not run again.

Outcome
-------

Size a met the window at tt but went unstable at ff_cold. The fast die trims to phase codes 3 to 6,
where the OTAs' gm is low and the cell's effect at x, which goes as 1/(gm1 gm2), is up to three
times stronger. Size b is stable at every corner (least K 2.32, at ff_cold in run B), but it cancels
too little of the inductor's own loss, and the gain DAC spans only 1.9 times its current, about 15
ohm at x. About 20 ohm more net negative resistance at tt is missing. That needs the inductor's loss
network cut by as much, or a cell current that follows the OTA tail current so that the cell stays
stable at the low phase codes. With each circulator pass at -5.95 dB (extracted), the window needs 7
to 11 dB of reflection gain at every V_VAR point, a load R near -0.4 Z0 held within about 3 ohm over
temperature with the codes held from 27 C. The row stays printed as unmet with size b's figures.
