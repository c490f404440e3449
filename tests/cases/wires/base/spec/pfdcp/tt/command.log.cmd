cd /work/quasip && bash -e -o pipefail -c 'tclsh benches/quasip.tcl pfdcp cwire=0.15f'
