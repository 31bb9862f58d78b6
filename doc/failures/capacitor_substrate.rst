Floating substrate under the capacitor arrays
=============================================

The capacitor cells hold no transistor, so nothing in them taps the substrate. Magic named the substrate under their metal3 plates VSUBS, which the extraction kept as a node of its own, joined to the rest of the circuit by capacitors alone. The cells matched their schematics in LVS, but every deck that simulated the extracted arrays failed its operating point (``ota1_ac`` stopped with a singular matrix at ``xdut.xcapacitors.vsubs`` and printed no loop figures).

Each array now has one dummy nmos whose guard ring ties the substrate to vss, and the extraction holds no VSUBS node. The dummy is shorted and is dropped by LVS and by ``layout/netlist.py``.
