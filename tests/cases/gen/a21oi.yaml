cell: a21oi
pin_order: [A1, A2, B1, Y, VDD, VSS]
