# two npn13G2 in rings of their own, 0.35 um (left) and 0.40 um (right) from TRANS
stated = 0.32
npn = 2
boxes = [
    ["TRANS", 1.00, 1.00, 5.90, 6.31],
    ["TRANS", 8.00, 1.00, 12.90, 6.31],
    ["pSD", 0.15, 0.15, 13.80, 7.21],
]
rings = [
    { layer = "Activ", inner = [0.65, 0.65, 6.25, 6.66], width = 0.30 },
    { layer = "Activ", inner = [7.60, 0.60, 13.30, 6.71], width = 0.30 },
]
