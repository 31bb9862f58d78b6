Band mode and half-step calibration
===================================

This plan adds a second noise-shaping mode to the modulator and a calibration that holds the code nearest to OTA1's offset. The DC mode stays the default and is unchanged.

Loop in the band mode
---------------------

The modulator is the cascade of two delaying integrators with a1 = b1 = 0.2 (Cs1 = 1.5 pF, Ci1 = 7.5 pF), a2 = 0.25 and b2 = 0.1 (Cs2 = 0.25 pF, Cd2 = 0.1 pF, Ci2 = 1.0 pF), so that NTF = (1 - z^-1)^2 with both zeros at DC. In the model's terms, with x1 and x2 the integrator outputs and v = +-1 V the fed-back reference,

    x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n]
    x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]

The band mode adds the term g x2[n], which is zero in the DC mode. The NTF's zeros are the roots of (z - 1)^2 + g a2 = 0, which lie at 1 +- j sqrt(g a2), at an angle theta = sqrt(g a2) and a radius sqrt(1 + g a2) = 1.0001. For the optimum of a second-order loop, theta = (pi / OSR) / sqrt(3), that is f0 = 10 kHz / sqrt(3) = 5.77 kHz at fs = 2.56 MHz, theta = 0.01417 and g a2 = 2.01e-4. With a2 = 0.25, g = 8.03e-4 and Cg = g Ci1 = 6.0 fF on each side.

The model with its default parameters and every noise source (four seeds at six amplitudes from -10 dBFS to -1 dBFS, ``build/exp/model/cg_sweep.py`` during design, not kept) gives a peak SNDR of 82.83 dB in the DC mode and, in the band mode, 84.63 dB at Cg = 4 fF, 85.21 dB at 6 fF, 85.41 dB at 8 fF, 84.32 dB at 10 fF and 83.37 dB at 12 fF. Cg is drawn as 7 fF, in the middle of the flat part, so that the perimeter's share (which moves with the capacitor corner) and the wiring move it less than the SNDR can feel.

Moving the zeros off DC lowers the in-band quantization noise by about 3.5 dB for a second-order loop, so the model's peak SNDR of 83.4 dB with ideal OTAs and no noise should rise to about 87 dB, and to about 86 dB with every noise source. The price is the quantization noise at DC, where |NTF(1)| = g a2 = 2.0e-4 (-74 dB) instead of zero. Telemetry of slow quantities keeps the DC mode for this reason.

The zero frequency goes as sqrt(Cg), so an error of 10 % in Cg moves f0 by 5 %. The SNDR's optimum is flat there (the model's sweep of g gives the loss), so Cg needs no trim.

Circuit
-------

Cg is one cap_mim_m3_1 unit on each side, 1.70 um by 1.70 um for 7.1 fF with its perimeter (7.50 fF with caps1's wiring in the ``capacitors`` deck at tt, g = 9.52e-4) (5.8 fF of area and 1.3 fF of perimeter at typical), drawn in caps1 beside Ci1's array with a ring of dummies of the same size. The perimeter's share is 18 %, against 3 % for the 11.03 um unit of Ci1, so g moves by -13 % with the low capacitor corner and +10 % with the high one. The feedback must subtract, and both integrators invert, so the p side's Cg samples x2p and dumps into OTA1's n summing node (sumn), and the n side's Cg samples x2n into sump.

Each Cg has four transmission gates, placed in OTA1's cell with the other switches of the first integrator.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Switch
     - Gate
     - Connects
   * - bottom to x2
     - p1 and band, in series
     - Cg's bottom plate to x2p (x2n), while OTA2's output is held in phase 1
   * - top to vcm
     - p1e
     - Cg's top plate to vcm, opening before the bottom switch (bottom-plate sampling)
   * - bottom to vcm
     - p2
     - Cg's bottom plate to vcm
   * - top to summing node
     - p2ei and band, in series
     - Cg's top plate to sumn (sump), on the same gated early phase as Cs1's top plate

p2ei is off in ``cal_mode``, so Cg never reaches the summing node during calibration in either mode. The controller also holds ``band`` low while ``cal_mode`` is high, so that in calibration both series gates are open in both modes and Cg's plates do not float against the open-loop summing node (finding B2). In the DC mode the two series gates are open, Cg's plates are held at vcm by the other two switches, and no charge reaches OTA1. The switches are of minimum size (nfet_01v8_lvt W = 0.42 um, pfet_01v8_lvt W = 0.84 um, L = 0.35 um), since Cg settles in picoseconds and a larger gate only adds charge injection at the summing node. OTA1 inverts ``band`` locally for the gates' complements.

The topology is insensitive to Cg's parasitic capacitances, but a wiring coupling between Cg's bottom-plate net and the summing node that it feeds adds to Cg directly, because that net swings by x2 while the summing node is held. caps1 draws Cg in its own ring of dummies beyond the outer columns, far from the summing nodes' tracks, and the extracted caps1 gives Cg as the model reads it.

Mode pin
--------

A new input pin ``band_mode`` selects the mode. It is static, like ``ovr_en`` and ``ovr_code``, and must be steady from two clocks before the release of reset. The controller samples it at the release, in the same clock that loads the override, into a register that reset clears, and drives ``band`` to OTA1 from that register while ``cal_mode`` is low. A change of the pin while converting has no effect until the next reset. Reset also clears the integrators and the held code, so a change of mode costs a calibration or a load of the stored code through the override. The pin is low for the DC mode.

The band mode's loop has a DC gain of only b1 / g, so the error of the mean output grows with the input and distorts low tones at the largest inputs (finding B3). The model gives the SNDR of each mode at 0.85 of full scale and a tone of 1.0 kHz, and the datasheet states it.

Calibration to half a step
--------------------------

The DAC's input-referred step was read at every code from operating points (``benches/dac_steps.sp``, ``make dac-steps``, every leaf extracted, no mismatch). With every bit switch of minimum size, the step at tt was 0.3430 mV on average, within 0.6 % of it at every code except the major carries, where it was 0.5 % (8 and 24) and 3.0 % (16) small. At ss_hot the mean was 0.3737 mV and the step at 16 was 2.4 % small. The schematic gave the same steps, so the variation is the circuit's and not the layout's. The units run with little drain voltage, since the folding nodes sit near avdd, so their current follows the drop across their group's switch, and the 16 units of the largest group passed through the same switch as the single unit of bit 0. Each bit switch is now as wide as its group has units, and the schematic gives every step within 0.3 % of the mean at all four corners.

The first search, from the plan's first draft, stopped at the first code k whose residual had the other sign and held k, so the residual lay between 0 and one step. An offset near zero was left with a whole step (0.374 mV at ss_hot in the CI run).

The search now decides on the midpoint between two codes with a half unit. Each DAC has a half unit beside its 31 units, two units in series (each 10 % wider, for 0.494 to 0.508 of a unit over the corners on the schematic). The controller turns the half unit of the sign's DAC on in every search period and off in the sign period and at hold. The search starts at code 0, so the period of code k weighs k and a half against the offset. If the comparator's sign has toggled, the offset lies below the midpoint between k and k + 1 and the controller holds k, otherwise it steps to k + 1. At code 31 it holds 31 either way. The search takes one more period than before at most, 33 divided periods or 264 clocks, within the 300 of cal_time. The DAC changes only at the start of a period, while the outputs are shorted.

A first design weighed k - 1 and k in alternate clocks of one period instead, in the order k - 1, k, k, k - 1, k - 1, k. Every change of code inside a period moved OTA1's outputs towards more correction, whichever way the code changed, and at ss_hot with 6 mV planted that moved the decision by about 0.2 mV and held code 15 with 0.391 mV left (:doc:`failures/calibration_dither`).

Since the period before did not toggle, the offset lies between the midpoints below and above the held code, so the residual is at most half of the local step on its side plus the error of the decision. That error has four parts.

- The half unit's error against half of the local step, 0.8 % of a step at most over the corners on the schematic, and its mismatch in a sample.
- The comparator's offset divided by OTA1's gain over six clocks (about 1000 at tt). The comparator's offset sigma in its design record is 2.35 mV, so three sigma is 7 uV at OTA1's input (finding B5).
- The noise of OTA1 over the integration, a few microvolts.
- The offset that OTA1 has open loop with the clock running, which the static read does not see. The ramp reads of the CI run's corners (:doc:`sweeps`) lie 0.07 mV above the static read at tt, 0.18 mV at ss_hot, 0.05 mV at ss_cold and 0.03 mV below it at ff_cold. This part is not small against a half step of 0.17 mV to 0.19 mV. An offset read as zero statically at ss_hot holds code 1 and leaves nearly a whole step (finding B1). Most of it came from Cs1's plates, which swung against the reference in every phase 2 of calibration and coupled into the summing nodes through the extracted caps1 (:doc:`failures/calibration_clocked_offset`). The clock generator now holds rp and rn low in calibration, which leaves 0.045 mV at ss_hot from OTA1's own extraction, and 0.030 mV and 0.039 mV with codes 15 and 16 held.

Controller
----------

``rtl/pucdsm_ctrl.sv`` gains the input ``band_mode`` and the outputs ``band``, ``dac_p_half`` and ``dac_n_half``. The search starts at code 0 and holds the code at which the sign toggles. The held code, cal_done and the override behave as before. The logic bench covers the mode pin (sampled only at reset release, ignored while converting and while calibrating), the half unit in every period, and the held code against the model's offset at codes 0 to 31 in both signs, with a DAC whose step at 16 is 30 % small.

Model
-----

``model/pucdsm_model.sv`` gains the inputs ``band``, ``dac_p_half`` and ``dac_n_half``, the parameter ``C_G`` (read from the extracted caps1 through the ``capacitors`` deck), the charge -C_G x2[n] on the first summing node in the band mode with its kT/C, and a DAC with the half unit and a shortfall at code 16 that a bench may plant. The ``model`` bench prints ``sndr_peak_db`` in the band mode, for both SNDR rows, and ``sndr_peak_dc_db`` in the DC mode, held by a row of the project's own to 78 dB. It also prints the in-band noise density near DC in each mode.

Benches and rows
----------------

- ``cal``: after the read at the held code, the bench loads the code next to the held one on the residual's side through the override and reads again statically. The bench sequencer takes the side from the sign of OTA1's output difference at the end of the reads before and after calibration. A residual of the offset's own sign takes the code one larger in magnitude (30 at 31), and one of the other sign the code one smaller (code 1 of the other sign at 0). Dividing by the step on the residual's own side keeps a correct decision at code 15 from reading 0.515 against the small step at 16 (finding B1). The deck prints the local step ``step_mv`` and ``residual_steps``, the residual over that step, which a row of the project's own holds to at most 0.5 at every corner, in every sample and with the planted offsets. ``lsb_mv`` is the mean step from code 0 to the held code, or to the neighbour at a held code of 0.
- ``mod``: its rows stay in the DC mode, and one more run at tt in the band mode gives the ones density and the model's agreement there, held by rows of the project's own to the specification's 0.015 and 0.02.
- ``capacitors``: the deck reads each Cg from the extracted caps1 and prints its ratio to the Ci1 that it feeds, which the model takes as g. Cg's p to n match joins the capacitor_ratios row.
- A planted fault, Cg drawn from caps2's 50 fF unit, moves the model's band-mode SNDR below the sndr_peak row (70.35 dB in the design-time sweep above).

CI time
-------

The added runs are one ``mod`` run at tt in the band mode, the band-mode records of the model and its ``capacitors`` deck at each corner, and the neighbour read and the one more search period of each ``cal`` run (about 23 clocks). A ``.option xtrtol=15`` in the ``cal`` deck after the configuration's options gave the same figures to every digit and the same run time in four planted runs at tt and ss_hot, so it did not take effect and the deck does not carry it.
