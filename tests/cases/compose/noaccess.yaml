cell: c2
pin_order: [a, y, VDD, VSS]
pin_access: 4
parts: [pinv, pinv]
part_nets:
  1: {y: x}
  2: {a: x}
