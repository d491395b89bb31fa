cell: c
pin_order: [A, Y, VDD, VSS]
knots: 1
