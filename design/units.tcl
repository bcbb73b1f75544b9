# Unit library: the gate lengths and finger widths the leaf cells offer, in um (hand-written)

nfet_01v8 {
    lengths {0.5 1 2 4}
    finger_widths {1 2 5}
}
pfet_01v8 {
    lengths {0.5 1 2 4}
    finger_widths {1 2 5}
}
