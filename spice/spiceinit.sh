#!/bin/sh
# Print an ngspice .spiceinit with absolute kit paths (written into build/, never the kit's copy).
K=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
# num_threads=1: ngspice's OpenMP threads spin-wait; with parallel make jobs on few cores a run
# took 30x longer (2.9 s alone, 91 s with two threads sharing two busy cores, measured)
cat <<EOT
set num_threads=1
setcs sourcepath = ( \$sourcepath $K/libs.tech/ngspice/models $K/libs.ref/sg13g2_stdcell/spice )
osdi '$K/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$K/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$K/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$K/libs.tech/ngspice/osdi/mosvar.osdi'
EOT
