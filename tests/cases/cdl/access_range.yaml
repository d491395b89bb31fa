cell: c
pin_order: [A, Y, VDD, VSS]
pin_access: 7
