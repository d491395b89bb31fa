cell: c
pin_order: [A, Y, VDD, VSS]
devices:
  MN9: {w: 0.8}
