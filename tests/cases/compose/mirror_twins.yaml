cell: c2
pin_order: [a, y, VDD, VSS]
parts: [pinv, pinv]
mirrored: [2]
part_nets:
  1: {y: x}
  2: {a: x}
twins: [[a, y]]
