cell: nand2
pin_order: [A, B, Y, VDD, VSS]
