# the pair of npn_pair_left_closer mirrored, the right one listed first: 0.40 um (left)
# and 0.35 um (right) from TRANS
stated = 0.32
npn = 2
boxes = [
    ["TRANS", 8.00, 1.00, 12.90, 6.31],
    ["TRANS", 1.00, 1.00, 5.90, 6.31],
    ["pSD", 0.15, 0.15, 13.80, 7.21],
]
rings = [
    { layer = "Activ", inner = [7.65, 0.65, 13.25, 6.66], width = 0.30 },
    { layer = "Activ", inner = [0.60, 0.60, 6.30, 6.71], width = 0.30 },
]
