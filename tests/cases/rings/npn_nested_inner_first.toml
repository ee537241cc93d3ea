# one npn13G2 inside two rings, 0.35 um and 1.15 um from TRANS; the inner ring is
# listed first
stated = 0.32
npn = 1
boxes = [
    ["TRANS", 2.00, 2.00, 6.90, 7.31],
    ["pSD", 0.35, 0.35, 8.55, 8.96],
]
rings = [
    { layer = "Activ", inner = [1.65, 1.65, 7.25, 7.66], width = 0.30 },
    { layer = "Activ", inner = [0.85, 0.85, 8.05, 8.46], width = 0.30 },
]
