cell: c2
pin_order: [a, y, VDD, VSS]
parts: [pinv, nothere]
