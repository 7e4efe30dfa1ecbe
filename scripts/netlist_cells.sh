#!/usr/bin/env bash
# Leaf cell netlists
#
# Netlists each cells/NAME.sch with xschem into build/cells/NAME.spice,
# written as .subckt NAME with the ports in the order of cells/NAME.sym.
#
#   scripts/netlist_cells.sh [-o DIR] [CELL ...]
#
# With no CELL, every leaf cell is netlisted. -o sets the output folder.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cells_dir=$root/cells
out_dir=$root/build/cells
all_cells=(zam_bitcell zam_precharge zam_wdrv zam_sa zam_dout zam_wldrv
           zam_rowdec zam_replica zam_header)

fail() {
  echo "netlist_cells: error: $*" >&2
  exit 1
}

# xschem's console output and log for one cell, on stderr
show_logs() {
  cat "$work/$1.out" "$work/$1.log" >&2 2>/dev/null || true
}

# Arguments
while [[ $# -gt 0 ]]; do
  case $1 in
    -o) [[ $# -ge 2 ]] || fail "-o needs a folder"; out_dir=$2; shift 2 ;;
    -h|--help) sed -n '2,9p' "${BASH_SOURCE[0]}" | sed 's/^# \{0,1\}//'; exit 0 ;;
    -*) fail "unknown option $1" ;;
    *) break ;;
  esac
done
cells=("$@")
[[ ${#cells[@]} -gt 0 ]] || cells=("${all_cells[@]}")

# Tools and kit
command -v xschem >/dev/null || fail "xschem not found on PATH"
pdk_root=${PDK_ROOT:-/opt/pdk}
rcfile=$pdk_root/${PDK:-sky130A}/libs.tech/xschem/xschemrc
[[ -f $rcfile ]] || fail "kit xschemrc not found: $rcfile (set PDK_ROOT)"
export PDK_ROOT=$pdk_root

# The kit's xschemrc appends this to the symbol search path (zam_rowdec uses the gate symbols)
export XSCHEM_USER_LIBRARY_PATH=$cells_dir${XSCHEM_USER_LIBRARY_PATH:+:$XSCHEM_USER_LIBRARY_PATH}

# xschem exits 1 without a netlist when HOME has no .xschem
[[ -n ${HOME:-} ]] || fail "HOME is not set"
mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"

mkdir -p "$out_dir" || fail "cannot create $out_dir"
out_dir=$(cd "$out_dir" && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/netlist_cells.XXXXXX")
trap 'rm -rf "$work"' EXIT

echo "netlist_cells: ${#cells[@]} cells from $cells_dir into $out_dir"
for cell in "${cells[@]}"; do
  schematic=$cells_dir/$cell.sch
  [[ -f $schematic ]] || fail "$cell: no schematic $schematic"
  [[ -f $cells_dir/$cell.sym ]] || fail "$cell: no symbol $cells_dir/$cell.sym"

  # Netlist into scratch; xschem reports netlist errors only in its log
  log=$work/$cell.log
  if ! (cd "$work" && xschem -n -s -q -x --rcfile "$rcfile" \
          --tcl 'set undo_type memory; set top_is_subckt 1' --log "$log" \
          -o "$work" -N "$cell.spice" "$schematic") >>"$work/$cell.out" 2>&1; then
    show_logs "$cell"
    fail "$cell: xschem failed (output above)"
  fi

  # Check the result
  netlist=$work/$cell.spice
  [[ -s $netlist ]] || { show_logs "$cell"; fail "$cell: xschem wrote no netlist"; }
  grep -qi "^\.subckt $cell " "$netlist" || fail "$cell: netlist lacks .subckt $cell"
  grep -qi '^\.ends' "$netlist" || fail "$cell: netlist lacks .ends"
  if grep -qiE 'error|not found|is missing' "$log" "$netlist"; then
    grep -iE 'error|not found|is missing' "$log" "$netlist" >&2
    fail "$cell: xschem reported a problem (lines above)"
  fi

  # Publish, without the copies that xschem embeds of other leaf cells: each
  # leaf has its own netlist, or its extraction once drawn, and a second
  # definition would stand in for it
  others=" ${all_cells[*]} "
  awk -v cell="$cell" -v others="$others" '
    tolower($1) == ".subckt" && tolower($2) != cell && index(others, " " tolower($2) " ") { skip = 1 }
    !skip { print }
    skip && tolower($1) == ".ends" { skip = 0 }
  ' "$netlist" > "$out_dir/$cell.spice"
  ports=$(grep -i "^\.subckt $cell " "$netlist" | cut -d' ' -f3- | wc -w)
  devices=$(grep -c '^[Xx]' "$netlist")
  echo "netlist_cells: $cell: $ports ports, $devices instances -> $out_dir/$cell.spice"
done
echo "netlist_cells: done"
