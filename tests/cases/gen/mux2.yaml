cell: mux2
pin_order: [A0, A1, S, X, VDD, VSS]
