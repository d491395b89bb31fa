cell: and2
pin_order: [A, B, X, VDD, VSS]
