cell: c
pin_order: [A, Y, PC, VDD, VSS]
power_clocks: {PC: 1}
phases: 4
