#!/usr/bin/env bash
# Second review, case 1: drain-source voltage of the OTA device gated by vmid (drain at z)
# with vmid = VDD/2, for two candidate buffer input devices. Runs in build/runs/ota_headroom.
set -euo pipefail
cd "$(dirname "$0")/.."
folder=build/runs/ota_headroom
mkdir -p "$folder"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
library="${PDK_ROOT:?PDK_ROOT is not set}/${PDK:-sky130A}/libs.tech/combined/sky130.lib.spice"

# process vdd temp tail_ua buffer_ua
while read -r process vdd temp tail buffer; do
    deck="$folder/${process}_${temp}_${vdd}.sp"
    cat > "$deck" <<EOT
* OTA headroom study at $process, $vdd V, $temp C
.lib $library $process
.temp $temp
XP vdd g s s sky130_fd_pr__nfet_01v8 L=1 W=80 nf=16
VG g 0 {$vdd/2}
IT s 0 {${tail}e-6/2}
VDD vdd 0 $vdd
XM5A da da 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2
IBA vdd da {${buffer}e-6}
XM5B db db 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=8
IBB vdd db {${buffer}e-6}
.control
op
let vgs_pair = v(g)-v(s)
let vds_m5_10u = v(da)-v(s)
let vds_m5_40u = v(db)-v(s)
print vgs_pair vds_m5_10u vds_m5_40u
.endc
.end
EOT
    echo "$process $vdd V $temp C"
    (cd "$folder" && SPICE_USERINIT_DIR=. ngspice -b "$(basename "$deck")" 2>&1 | grep -E '^(vgs|vds)')
done <<'EOL'
tt 1.80 27 40 80
ss 1.62 -40 31 60
ff 1.98 125 53 110
ff 1.98 -40 33 66
EOL
