# the nMOS of nmos_at_spacing in a ring that lies in NWell and has no pSD, a well ring
stated = 0.38
npn = 0
precharged = ["X"]
boxes = [
    ["Activ", 2.00, 2.00, 3.00, 2.60],
    ["GatPoly", 2.40, 1.82, 2.53, 2.78],
    ["Cont", 2.10, 2.22, 2.26, 2.38],
    ["Metal1", 2.05, 2.17, 2.31, 2.43],
]
rings = [
    { layer = "Activ", inner = [1.62, 1.62, 3.38, 2.98], width = 0.30 },
    { layer = "NWell", inner = [1.70, 1.70, 3.30, 2.90], width = 0.60 },
]
labels = [
    ["Metal1.text", "X", 2.18, 2.30],
]
