# the ring of npn_at_spacing with nothing inside, in a cell that should hold an npn13G2
stated = 0.32
npn = 1
boxes = [
    ["pSD", 0.18, 0.18, 6.72, 7.13],
]
rings = [
    { layer = "Activ", inner = [0.68, 0.68, 6.22, 6.63], width = 0.30 },
]
