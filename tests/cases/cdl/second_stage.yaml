cell: c
pin_order: [A, Y, VDD, VSS]
second_stage: yes
