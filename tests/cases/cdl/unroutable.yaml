cell: c
pin_order: [mon, flag, flagb, PC1, PC2, PC3, VDD, VSS]
power_clocks: {PC1: 1, PC2: 2, PC3: 3}
phases: 4
