# net X labelled on a Metal1 strap in a substrate ring, with no diffusion of its own
stated = 0.38
npn = 0
precharged = ["X"]
boxes = [
    ["Metal1", 2.05, 2.17, 2.31, 2.43],
    ["pSD", 1.12, 1.12, 3.88, 3.48],
]
rings = [
    { layer = "Activ", inner = [1.62, 1.62, 3.38, 2.98], width = 0.30 },
]
labels = [
    ["Metal1.text", "X", 2.18, 2.30],
]
