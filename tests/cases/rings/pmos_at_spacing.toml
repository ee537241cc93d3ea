# a pMOS in NWell whose left diffusion is net Y, in a well ring exactly the stated 0.33 um
# from its Activ
stated = 0.33
npn = 0
precharged = ["Y"]
boxes = [
    ["NWell", 0.50, 0.50, 4.50, 4.10],
    ["Activ", 2.00, 2.00, 3.00, 2.60],
    ["pSD", 1.82, 1.70, 3.18, 2.90],
    ["GatPoly", 2.40, 1.82, 2.53, 2.78],
    ["Cont", 2.10, 2.22, 2.26, 2.38],
    ["Metal1", 2.05, 2.17, 2.31, 2.43],
]
rings = [
    { layer = "Activ", inner = [1.67, 1.67, 3.33, 2.93], width = 0.30 },
]
labels = [
    ["Metal1.text", "Y", 2.18, 2.30],
]
