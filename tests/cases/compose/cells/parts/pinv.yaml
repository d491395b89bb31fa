cell: pinv
pin_order: [a, y, VDD, VSS]
min_sites: 5
pin_access: 3
