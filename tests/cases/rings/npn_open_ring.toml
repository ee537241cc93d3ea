# the ring of npn_at_spacing without its upper side
stated = 0.32
npn = 1
boxes = [
    ["TRANS", 1.00, 1.00, 5.90, 6.31],
    ["pSD", 0.18, 0.18, 6.72, 7.13],
]
rings = [
    { layer = "Activ", inner = [0.68, 0.68, 6.22, 6.63], width = 0.30, sides = ["left", "right", "bottom"] },
]
