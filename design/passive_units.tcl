# Passive units of the leaf cells, in um (hand-written)

# Composite resistor units: a res_xhigh_po part in series with a res_high_po part. The sizing sets
# the res_high_po length from the ratio k. A res_xhigh_po part is at least 1.5 um long, because the
# kit's voltage coefficient turns a shorter body's resistance negative below 12 V, where ngspice's
# operating-point search can land on a false solution.
wide {
    xhigh res_xhigh_po_5p73
    xhigh_width 5.73
    xhigh_length 1.5
    high res_high_po_1p41
    high_width 1.41
}
# the regulator's high-value resistors, at the resistance its unit counts were set for
narrow {
    xhigh res_xhigh_po_2p85
    xhigh_width 2.85
    xhigh_length 1.5
    high res_high_po_0p35
    high_width 0.35
    resistance 14.5e3
}
cap_mim_m3_1 {
    side 10
    # every MIM unit of one block, from the 20000 um2 area row at a 12.5 um pitch
    max_units 120
}
