# Unit library: the gate lengths and finger widths the leaf cells offer, in um (hand-written)

nfet_01v8 {
    lengths {0.5 1 2 4}
    finger_widths {1 2 5}
}
# M6 and its replica when the vg6 headroom check fails
nfet_01v8_lvt {
    lengths {0.5 1 2 4}
    finger_widths {1 2 5}
}
# 6 um fingers copy the bias cell's PMOS mirror (M3, M4) finger for finger
pfet_01v8 {
    lengths {0.5 1 2 4}
    finger_widths {1 2 5 6}
}
# the regulator's detector loads and share mirror, whose diodes must leave the detector saturated
pfet_01v8_lvt {
    lengths {1}
    finger_widths {5}
}
