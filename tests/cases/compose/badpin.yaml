cell: c2
pin_order: [a, y, VDD, VSS]
parts: [pinv, pinv]
part_nets:
  1: {z: x}
  2: {a: x}
