cell: c
pin_order: [A, Y, VDD, VSS]
channel_pitch: 0.40u
