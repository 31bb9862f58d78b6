Macro first cut
===============

A first drawing of the analog macro was made and taken out again. It stays in the history as the commits from 87c6866 to 42bf463, merged and then reverted, so that the next drawing can start from it. It placed the leaves in an outline of 400 um by 496 um (198,400 um2), with caps1 at the bottom and OTA1 above it on one centre line, the clock generator left of OTA1's lower part with the bias generator above it, caps2 under OTA2 to the right of OTA1, and both comparators above OTA2. ``circuits/pucdsm.spice`` gained the calibration inputs vcalp and vcaln as ports and lost its estimated wire loads. ``signoff run -j 3 signoff/macro.toml`` on 42bf463 found no DRC error in Magic or in the kit's KLayout deck, matched the layout by LVS, passed the LEF check and gave 10,306 fF of wiring. Its spec check failed, since the configuration had no conversion row yet.

Three failures came up.

The first wiring ran the phases along the shortest free tracks. ``layout/coupling.py`` on the full extraction (``signoff extract signoff/macro.toml pucdsm``) then found 9.8 fF from p2e into x1p against 0.33 fF into x1n, and 2.48 fF from rn into OTA1's sumn against 0.88 fF into its sump. A difference on the summing nodes injects a charge at each edge that calibration does not see while every phase is held, and rn moves with the bitstream. The phases were rerouted with a cost for running beside or across the integrator nets, which took p2e's coupling into x1p to 0.07 fF. Large differences remained: rpb couples 5.06 fF into x1n against 0.39 fF into x1p, p1s 3.63 fF into x1p against 0.31 fF, strc 2.02 fF into x1n against 0.80 fF, and p2b 1.48 fF into OTA1's sump against 0.41 fF into sumn. No grounded shield was drawn where a phase crosses an integrator output, and x1p and x1n were not drawn as a mirrored pair.

The supplies ran at signal widths, 0.4 um on metal3 and metal4, with no strap sized for the measured currents, and the dvdd feed to the integrators crossed the vss straps without a planned crossing.

The wire table, 1,088 lines of straps, boxes and via stacks, was computed by a maze router outside the project. A generated table needs its generator in the project, and the top level is meant to be wired with explicit straps of a short script.

The ``mod`` bench ran at tt on the macro's project extraction in place of the leaves and the estimated wire loads (``signoff sim signoff/pucdsm.toml mod --corner tt --samples 0 -j 2`` with the configuration of fcd3f06, which lists the macro in the ``mod`` command), once on the first wiring and once on the rerouted one of 42bf463. Both met every row there. On 42bf463 the swing margin was 202.2 mV and the transient margin 147.2 mV in the DC mode, against 232.6 mV and 170.8 mV on the leaves in the CI run, with a kick of 256.2 mV and no difference from the model. The command took 19.1 minutes of CPU for both modes on 42bf463 and 18.0 minutes on the first wiring, against 16.7 minutes on the leaves. The fix is a second drawing with explicit straps, supply straps sized for the currents, shields under the phase crossings and mirrored integrator pairs, after which the coupling is listed and ``cal`` runs on the macro with 6 mV planted in each sign.

The second drawing keeps the placement and the outline and wires every net in ``layout/pucdsm.tcl`` alone, through named points on the leaves' pins and on shared rows and channels. Its first version still brought OTA1's phases to their tracks across x1p's tracks inside OTA1, since each phase entered at the track's end nearest the clock generator. Each phase now comes in on the row of its own track, and the phases of OTA2 cross OTA1 above its integrator nets and come down the channel right of OTA1. The supplies run on metal5, avdd 6 um wide, vss 8 um and dvdd 3 um, apart up to their pins, with vss strips on metal4 under every crossing of a phase or a comparator clock over an integrator net. The largest p-n difference of a phase into a summing node or an integrator output is now 0.142 fF, OTA2's own, and the coupling is listed in :doc:`../sweeps`.
