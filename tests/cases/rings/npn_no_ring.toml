# an npn13G2 with no Activ around it
stated = 0.32
npn = 1
boxes = [
    ["TRANS", 1.00, 1.00, 5.90, 6.31],
]
