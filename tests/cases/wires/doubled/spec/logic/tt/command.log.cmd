cd /work/quasip && bash -e -o pipefail -c 'tclsh benches/quasip.tcl logic'
