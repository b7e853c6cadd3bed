# A smaller comparator sizing than the tool chooses, for the layout test, in um
dict create l 0.15 in_w 2.0 in_l 0.5 tail_w 2.0 tail_l 0.15 latn_w 1.0 latp_w 1.0 latch_l 0.15 pre_w 0.5 pre_int_w 1.0 invn_w 0.5 invp_w 1.0 cap_w 2.0 cap_l 1.0
