# section diff/tap
DIFF_W = 150            # difftap.1: min. diff or tap width
DIFF_SPACE = 270        # difftap.3: min. diff/tap spacing
NWELL_ENC_PDIFF = 180   # difftap.8: nwell enclosure of p+ diff
NWELL_SPACE_NDIFF = 340  # difftap.9: n+ diff spacing to nwell
NWELL_ENC_NTAP = 180    # difftap.10: nwell enclosure of n+ tap
NWELL_SPACE_PTAP = 130  # difftap.11: p+ tap spacing to nwell

# section nwell
NWELL_W = 840           # nwell.1: min. nwell width
NWELL_SPACE = 1270      # nwell.2a: min. nwell spacing

# section poly
POLY_W = 150            # poly.1a: min. poly width (the shortest 1.8 V gate)
POLY_SPACE = 210        # poly.2: min. poly spacing
POLY_DIFF_SPACE = 75    # poly.4: poly on field to diff spacing
POLY_TAP_SPACE = 55     # poly.5: poly on field to tap spacing
DIFF_EXT_GATE = 250     # poly.7: diff extension beyond a gate (source/drain length)
POLY_EXT_GATE = 130     # poly.8: poly extension beyond diff (end cap)

# section licon
LICON = 170             # licon.1: licon size
LICON_SPACE = 170       # licon.2: licon spacing
DIFF_ENC_LICON = 40     # licon.5a: diff enclosure of licon
DIFF_ENC_LICON_1D = 60  # licon.5c: diff enclosure of licon, in one direction
TAP_ENC_LICON_1D = 120  # licon.7: tap enclosure of licon, in one direction
POLY_ENC_LICON = 50     # licon.8: poly enclosure of poly licon
POLY_ENC_LICON_1D = 80  # licon.8a: poly enclosure of poly licon, in one direction
PLICON_PDIFF_SPACE = 235  # licon.9 with psdm.5a: poly licon to p+ diff (Magic's combined rule)
LICON_GATE_SPACE = 55   # licon.11: diff licon to gate spacing
PLICON_DIFF_SPACE = 190  # licon.14: poly licon to diff spacing

# section li
LI_W = 170              # li.1: min. li width
LI_SPACE = 170          # li.3: min. li spacing
LI_ENC_LICON_1D = 80    # li.5: li enclosure of licon, in one direction
LI_AREA_NM2 = 56100        # li.6: min. li area, 0.0561 um2

# section ct (mcon)
MCON = 170              # ct.1: mcon size
MCON_SPACE = 190        # ct.2: mcon spacing

# section m1
M1_W = 140              # m1.1: min. metal1 width
M1_SPACE = 140          # m1.2: min. metal1 spacing
M1_ENC_MCON = 30        # m1.4: metal1 enclosure of mcon
M1_ENC_MCON_1D = 60     # m1.5: metal1 enclosure of mcon, on two adjacent edges
M1_AREA_NM2 = 83000        # m1.6: min. metal1 area, 0.083 um2

# section via
VIA1 = 150              # via.1a: via size
VIA1_M1_ENC = 55        # via.4a: metal1 enclosure of via
VIA1_M1_ENC_1D = 85     # via.5a: metal1 enclosure of via, on two adjacent edges
VIA1_DRAWN = VIA1 + 2 * VIA1_M1_ENC   # Magic's drawn via1: the cut with its enclosure
VIA1_EXTRA_1D = VIA1_M1_ENC_1D - VIA1_M1_ENC  # metal beyond Magic's via1 in one direction

# section m2
M2_W = 140              # m2.1: min. metal2 width
M2_SPACE = 140          # m2.2: min. metal2 spacing
M2_AREA_NM2 = 67600        # m2.6: min. metal2 area, 0.0676 um2

# section via2
VIA2 = 200              # via2.1a: via2 size
VIA2_M2_ENC = 40        # via2.4: metal2 enclosure of via2
VIA2_M2_ENC_1D = 85     # via2.4a: metal2 enclosure of via2, on two opposite edges
VIA2_M3_ENC = 65        # met3.4: metal3 enclosure of via2
VIA2_DRAWN = VIA2 + 2 * VIA2_M2_ENC   # Magic's drawn via2: the cut with its metal2 enclosure

# section m3
M3_W = 300              # met3.1: min. metal3 width
M3_SPACE = 300          # met3.2: min. metal3 spacing
M3_AREA_NM2 = 240000    # met3.6: min. metal3 area, 0.24 um2

# nfet_01v8 and pfet_01v8 limits. W stops at 0.42 um because the kit's Magic device
# generator draws nothing narrower, although the models are binned from 0.36 um.
MOS_W_MIN = 420
MOS_L_MIN = 150
