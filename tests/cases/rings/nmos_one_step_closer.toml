# the nMOS of nmos_at_spacing, its substrate ring one grid step inside the stated
# 0.38 um on its left side
stated = 0.38
npn = 0
precharged = ["X"]
boxes = [
    ["Activ", 2.00, 2.00, 3.00, 2.60],
    ["GatPoly", 2.40, 1.82, 2.53, 2.78],
    ["Cont", 2.10, 2.22, 2.26, 2.38],
    ["Metal1", 2.05, 2.17, 2.31, 2.43],
    ["pSD", 1.12, 1.12, 3.88, 3.48],
]
rings = [
    { layer = "Activ", inner = [1.625, 1.62, 3.38, 2.98], width = 0.30 },
]
labels = [
    ["Metal1.text", "X", 2.18, 2.30],
]
