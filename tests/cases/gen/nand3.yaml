cell: nand3
pin_order: [A, B, C, Y, VDD, VSS]
