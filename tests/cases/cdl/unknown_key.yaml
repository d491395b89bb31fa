cell: c
pin_order: [A, Y, VDD, VSS]
bogus: 3
