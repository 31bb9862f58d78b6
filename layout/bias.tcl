source [file join [file dirname [info script]] rows.tcl]
start_cell bias

# degeneration halves side by side
row resistor mos {
    resistor XRdegeneration_1 res_high_po_0p69 16 degen rmid vss
    resistor XRdegeneration_2 res_high_po_0p69 16 vss rmid vss
}

# start-up, then the pair interdigitated about its diode, then the dac output beside them
row nmos mos {
    mos XMstart_injector nfet_01v8 1 0.5 1 pgate start vss vss
    mos XMstart_sense nfet_01v8 1 1 1 start ngate vss vss
    dummy XMpair_dummy1 nfet_01v8 5 4 1 vss
    mos XMcore_pair_wide_1 nfet_01v8 5 4 1 pgate ngate degen vss
    mos XMcore_pair_wide_2 nfet_01v8 5 4 1 pgate ngate degen vss
    mos XMcore_pair_diode nfet_01v8 5 4 1 ngate ngate vss vss
    mos XMcore_pair_wide_3 nfet_01v8 5 4 1 pgate ngate degen vss
    mos XMcore_pair_wide_4 nfet_01v8 5 4 1 pgate ngate degen vss
    dummy XMpair_dummy2 nfet_01v8 5 4 1 vss
    mos XMout_dac nfet_01v8 2.2 4 1 ib_dac ngate vss vss
}

# core mirror in the middle, OTA1's units on either side of it, then OTA2's and the start-up pull-up
row pmos mos {
    dummy XMmirror_dummy1 pfet_01v8_lvt 4 4 1 avdd
    mos XMout_ota1_1 pfet_01v8_lvt 4 4 1 ib_ota1 pgate avdd avdd
    mos XMcore_mirror_diode pfet_01v8_lvt 4 4 1 pgate pgate avdd avdd
    mos XMcore_mirror_out pfet_01v8_lvt 4 4 1 ngate pgate avdd avdd
    mos XMout_ota1_2 pfet_01v8_lvt 4 4 1 ib_ota1 pgate avdd avdd
    mos XMout_ota2 pfet_01v8_lvt 4 4 1 ib_ota2 pgate avdd avdd
    dummy XMmirror_dummy2 pfet_01v8_lvt 4 4 1 avdd
    mos XMstart_pullup pfet_01v8_lvt 0.42 4 1 start ngate pgate avdd
}

# decoupling, the pgate line's units on the left and the ngate line's on the right
foreach name {cap_lower cap_upper} {
    row $name $name {
        cap XCdecouple_p_[next_index decouple_p] avdd pgate
        cap XCdecouple_p_[next_index decouple_p] avdd pgate
        lappend ::current spine
        cap XCdecouple_n_[next_index decouple_n] ngate vss
        cap XCdecouple_n_[next_index decouple_n] ngate vss
    }
}

set ports {avdd vss ib_ota1 ib_ota2 ib_dac}
# every inner net is labelled, so that the extraction keeps the schematic's names
set probes {pgate ngate degen rmid start}
set trunk_first {pgate ngate}

finish_cell
quit -noprompt
