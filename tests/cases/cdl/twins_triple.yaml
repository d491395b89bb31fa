cell: c
pin_order: [in, inb, out, outb, VDD, VSS]
twins: [[in, inb], [out, outb, VDD]]
