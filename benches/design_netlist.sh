# Sourced by the design decks' make_decks.sh, which set $here to their own folder.
# design_netlist CELL RUNDIR [NETLIST] sets $netlist to the schematic's netlist of CELL, or to the one
# given (signoff's extraction, for example), refuses a netlist without CELL, and makes RUNDIR with
# the kit's .spiceinit. The caller then enters RUNDIR.
design_netlist() {
  netlist=$(cd "$here/../.." && pwd)/build/netlist/$1.spice
  if [ -n "${3:-}" ]; then netlist=$(cd "$(dirname "$3")" && pwd)/$(basename "$3"); fi
  test -f "$netlist" || { echo "missing $netlist" >&2; exit 1; }
  grep -qi "^\.subckt $1 " "$netlist" || { echo "$netlist has no $1" >&2; exit 1; }
  mkdir -p "$2"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$2"
}
