cell: c
pin_order: [A, Y, VDD, VSS]
parts: [x, y]
