OTA2 CMFB loop probe
====================

The ``ota2_ac`` deck opened OTA2's CMFB loop by reading the gm of the sink device ``xmsp_0`` and cancelling it with a controlled source. Once the sinks were split into unit devices the deck stopped with "no such device or model name m.xl1co.xd.xota.xmsp_0", and it could not run on the extracted OTA2 either, where devices are renumbered. The deck now injects a current into the cmfb node and one into both outputs and takes the sinks' return ratio from the 2x2 impedance matrix, as ``ota1_ac`` does for OTA1.

On the schematic before the split, ``signoff sim`` of the new deck gave the same pm_deg as the old one and a cmfb_pm_deg 3.2 deg to 3.5 deg lower at every corner (86.81 deg against 90.11 deg at tt), since the new deck counts every non-reciprocal path between the two nodes as active. Splitting the tail, input pair, loads, cascodes and sinks into units of one finger adds drain area on the folding nodes and lowered the schematic's pm_deg by 1.2 deg at tt and 1.4 deg at ff_cold.
