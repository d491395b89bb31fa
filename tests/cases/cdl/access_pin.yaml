cell: c
pin_order: [A, Y, VDD, VSS]
pin_access: {A: 2, zz: 3}
