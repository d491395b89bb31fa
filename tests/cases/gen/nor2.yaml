cell: nor2
pin_order: [A, B, Y, VDD, VSS]
