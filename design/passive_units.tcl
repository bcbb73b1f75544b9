# Passive units of the leaf cells, in um (hand-written)

res_xhigh_po_2p85 {
    width 2.85
    segment_length 2.85
}
# the regulator's high-value resistors
res_xhigh_po_0p35 {
    width 0.35
    segment_length 2
}
cap_mim_m3_1 {
    side 10
    # every MIM unit of one block, from the 20000 um2 area row at a 12.5 um pitch
    max_units 120
}
