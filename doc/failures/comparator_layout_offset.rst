Comparator layout offset
========================

The first drawing of the comparator placed the input pair as a quad of two units a side and routed it with the row router's defaults, which order the tracks by name, give a net without a twin one trunk on one side and draw every device unmirrored. In Magic's full extraction (``signoff extract signoff/comp.toml comp``) the latch node xp carried 16.05 fF against 15.08 fF on xn, dinp carried 12.39 fF against 11.56 fF on dinn, and clk coupled 0.96 fF into dinn against 0.06 fF into dinp. At tt ``benches/comp.sp`` saw xp fall at every strobe, at -1 mV as at +1 mV, so it printed no decision time. A deck that strobes the extracted cell every 100 ns while the input steps by 0.5 mV put its offset between +1.0 mV and +1.5 mV.

The schematic shows how closely the two halves must match. In the same deck with 0.1 mV steps, 0.1 fF added from xp to vss moves the trip point by about 0.8 mV, and 0.1 fF on dinp moves it by about 1.2 mV.

The core is now drawn as a mirror image about the spine. A device right of the spine is placed with ``mos_mirrored``, which exchanges drain and source and reaches the body on the right side of its ring. The first such pmos devices left their wells open in LVS, because the generator puts the guard ring's vias on the left side alone unless told, so mirrored devices now get them on the right. Nets without a twin take a trunk on each side (``mirrored_trunks``), twins that stay on their own sides share one track (``channel_tracks``), and with ``strict_mirror`` short tracks right of the spine and the trunks of twins are drawn as mirrors too. The gates of the two cross-coupled pairs must cross the spine, so their two channels take the crossing nets in opposite orders. For the same reason the input pair is now four units a side of W = 2 um in two rows, ABBA over BAAB, whose crossing tracks come in opposite orders, and the tail is two mirrored units of W = 2 um. The sizes a side are unchanged.

In the new extraction xp carries 14.66 fF against 14.65 fF on xn and dinp 15.62 fF against 15.63 fF on dinn. The stepping deck puts the trip point between -0.1 mV and 0 mV, where the schematic's lies between 0 mV and +0.1 mV, and ``signoff run signoff/comp.toml`` meets comp_decision at every corner.
