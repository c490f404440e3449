cd /work/quasip && bash -e -o pipefail -c 'tclsh benches/quasip.tcl loop cwire=0.15f'
