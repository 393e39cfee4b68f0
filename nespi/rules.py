"""Sizes, spacings and enclosures of the kit's periphery rules that the cell generators draw to, um."""

LICON = 0.17
LICON_SPACE = 0.17
DIFF_LICON = 0.06           # licon.5c
MCON = 0.17
MCON_SPACE = 0.19
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA1_MET = 0.085            # via.5a, m2.5
VIA2 = 0.2
VIA2_SPACE = 0.2
VIA2_MET = 0.085            # via2.5
VIA3 = 0.2
VIA3_SPACE = 0.2
VIA3_MET = 0.09             # via3.5
IMPLANT_DIFF = 0.125        # nsd.5a, psd.5a
NWELL_DIFF = 0.18           # difftap.8, difftap.10
