source [file join [file dirname [info script]] rows.tcl]
start_cell comp

# A tenth of a femtofarad more on one latch node or one input drain moves the offset by
# about 1 mV, so the core is drawn as a mirror image about the spine, p nets on the left.

row tail mos {
    mos XMtail_1 nfet_01v8 2 0.15 1 tail clk vss vss
    mos_mirrored XMtail_2 nfet_01v8 2 0.15 1 tail clk vss vss
}

# input pair, ABBA over BAAB with dummies
proc input_unit {side index {placement mos}} {
    $placement XMinput_$side$index nfet_01v8_lvt 2 0.5 1 din$side in$side tail vss
}
row input_lower mos {
    dummy XMinput_dummy1 nfet_01v8_lvt 2 0.5 1 vss
    input_unit p 1
    input_unit n 1
    input_unit n 2 mos_mirrored
    input_unit p 2 mos_mirrored
    mos_mirrored XMinput_dummy2 nfet_01v8_lvt 2 0.5 1 vss vss vss vss
}
row input_upper mos {
    dummy XMinput_dummy3 nfet_01v8_lvt 2 0.5 1 vss
    input_unit n 3
    input_unit p 3
    input_unit p 4 mos_mirrored
    input_unit n 4 mos_mirrored
    mos_mirrored XMinput_dummy4 nfet_01v8_lvt 2 0.5 1 vss vss vss vss
}

# latch
row cross_n mos {
    mos XMcross_n_p nfet_01v8 2 0.3 1 xp xn dinp vss
    mos_mirrored XMcross_n_n nfet_01v8 2 0.3 1 xn xp dinn vss
}
row cross_p mos {
    mos XMcross_p_p pfet_01v8 2 0.3 1 xp xn avdd avdd
    mos_mirrored XMcross_p_n pfet_01v8 2 0.3 1 xn xp avdd avdd
}
row precharge mos {
    mos XMprecharge_dinp pfet_01v8 1 0.15 1 dinp clk avdd avdd
    mos XMprecharge_xp pfet_01v8 1 0.15 1 xp clk avdd avdd
    mos_mirrored XMprecharge_xn pfet_01v8 1 0.15 1 xn clk avdd avdd
    mos_mirrored XMprecharge_dinn pfet_01v8 1 0.15 1 dinn clk avdd avdd
}

# latch node buffers, sr latch and output buffers
row buffer mos {
    mos XMbuffer_set_n nfet_01v8 0.5 0.15 1 set_b sp_b vss vss
    mos XMbuffer_set_p pfet_01v8 1 0.15 1 set_b sp_b avdd avdd
    mos XMbuffer_xp_p pfet_01v8 1 0.15 1 sp_b xp avdd avdd
    mos XMbuffer_xp_n nfet_01v8 0.5 0.15 1 sp_b xp vss vss
    mos_mirrored XMbuffer_xn_n nfet_01v8 0.5 0.15 1 sn_b xn vss vss
    mos_mirrored XMbuffer_xn_p pfet_01v8 1 0.15 1 sn_b xn avdd avdd
    mos_mirrored XMbuffer_reset_p pfet_01v8 1 0.15 1 reset_b sn_b avdd avdd
    mos_mirrored XMbuffer_reset_n nfet_01v8 0.5 0.15 1 reset_b sn_b vss vss
}
row sr_latch mos {
    mos XMnand_set_n2 nfet_01v8 1 0.15 1 sq qb_int vss vss
    mos XMnand_set_n1 nfet_01v8 1 0.15 1 q_int set_b sq vss
    mos XMnand_set_p1 pfet_01v8 1 0.15 1 q_int set_b avdd avdd
    mos XMnand_set_p2 pfet_01v8 1 0.15 1 q_int qb_int avdd avdd
    mos_mirrored XMnand_reset_p2 pfet_01v8 1 0.15 1 qb_int q_int avdd avdd
    mos_mirrored XMnand_reset_p1 pfet_01v8 1 0.15 1 qb_int reset_b avdd avdd
    mos_mirrored XMnand_reset_n1 nfet_01v8 1 0.15 1 qb_int reset_b sqb vss
    mos_mirrored XMnand_reset_n2 nfet_01v8 1 0.15 1 sqb q_int vss vss
}
row output mos {
    mos XMoutput_qb_n nfet_01v8 1 0.15 1 qb q_int vss vss
    mos XMoutput_qb_p pfet_01v8 2 0.15 1 qb q_int avdd avdd
    mos_mirrored XMoutput_q_p pfet_01v8 2 0.15 1 q qb_int avdd avdd
    mos_mirrored XMoutput_q_n nfet_01v8 1 0.15 1 q qb_int vss vss
}

set ports {avdd vss inp inn clk q qb}

set twins {dinp dinn inp inn xp xn sp_b sn_b set_b reset_b q_int qb_int sq sqb qb q}
set trunk_first {xp dinp sp_b set_b q_int inp tail clk vss avdd}
set mirrored_trunks {tail clk vss avdd}
set strict_mirror 1

# Twins that stay on their own sides share a track. The input rows mirror each other, so
# their crossing tracks come in opposite orders, and so do the cross-coupled gates.
set channel_tracks [dict create \
    "tail below" {vss tail} \
    "tail above" {clk} \
    "input_lower below" {tail dinp dinn vss} \
    "input_lower above" {inp inn vss} \
    "input_upper below" {tail dinn dinp vss} \
    "input_upper above" {inn inp vss} \
    "cross_n below" {vss {dinp dinn} {xp xn}} \
    "cross_n above" {xp xn} \
    "cross_p below" {avdd {xp xn}} \
    "cross_p above" {xn xp} \
    "precharge below" {avdd {xp xn} {dinp dinn}} \
    "precharge above" {clk} \
    "buffer below" {vss avdd {sp_b sn_b} {set_b reset_b}} \
    "buffer above" {{xp xn} {sp_b sn_b}} \
    "sr_latch below" {vss avdd {sq sqb} {q_int qb_int}} \
    "sr_latch above" {{set_b reset_b} q_int qb_int} \
    "output below" {vss avdd {qb q}} \
    "output above" {{q_int qb_int}}]

finish_cell
quit -noprompt
