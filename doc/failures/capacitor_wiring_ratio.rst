Capacitor ratios moved by the array's wiring
============================================

The first drawing of caps1 and caps2 routed both plates of every unit to the row channels with the router's defaults, which order a channel's tracks by name and put a net's trunk in the next free slot of the spine. The two nets of one capacitor then ran side by side over the length of the array, on 1.2 um pitch (csp_bot beside csp_top, sump beside outp), and their coupling added to the capacitor. ``benches/capacitors.sp`` on the extracted arrays at tt read a1 3.4 % and a2 3.5 % above their unit counts, where the row capacitor_ratios allows 1 %. The small capacitors suffer most, since Cs2 has five 50 fF units against a few femtofarads of wiring.

The arrays now give each channel an order of tracks (``track_order``) in which the two nets of a capacitor are never neighbours and the p and n halves see the same neighbours, order the spine's trunks so that another net lies between a capacitor's two trunks, and use a track and trunk pitch of 2 um. The same bench then read a worst error of 0.83 % (a2 on the n side) at tt, and every p to n match within 0.12 %. ``signoff run signoff/capacitors.toml`` holds the row at every corner.

The arrays were later redrawn without channels, with every unit beside exactly one track of its own top plate (:doc:`capacitor_array_drawing`).
