cd /work/quasip && bash -e -o pipefail -c 'tclsh benches/quasip.tcl vco cwire=0.15f'
