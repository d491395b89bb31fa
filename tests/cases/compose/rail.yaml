cell: c2
pin_order: [a, y, VDD, VSS]
parts: [pinv, pinv]
part_nets:
  1: {y: x, VDD: VSS}
  2: {a: x}
