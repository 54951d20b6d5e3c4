#!/usr/bin/env bash
# =============================================================================
# run.sh  adc_logic through ORFS, timed at each Liberty corner
# =============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=2
export TMPDIR=/tmp

# Variables given to the project's make must not reach ORFS.
unset MAKEFLAGS MAKEOVERRIDES MFLAGS

fail() {
    echo "flow: $*" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Clean build folder
# -----------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"

# Tracks on the cells' grid
cat > "$work/tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "ORFS stopped, log in $work/flow.log"
fi

results=$work/results/ihp-sg13g2/adc_logic/base
final=$results/6_final.odb
[[ -s $final ]] || fail "missing $final"

# -----------------------------------------------------------------------------
# Corner sessions
# -----------------------------------------------------------------------------
# Each Liberty corner is read alone in a session of its own, with the SDC's
# 5% derate.

cat > "$work/corner.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Routing check and cell count
# The check runs ahead of extraction, whose segments it would take for
# wiring faults.
if {$::env(CORNER) eq "slow"} {
    drt::check_drc -output_file $::env(WORK)/final_drc.rpt
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category eq "NULL"} {
        error "check_drc left no marker category"
    }
    puts "drc_markers [$category getMarkerCount]"

    set cells 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {![[$inst getMaster] isFiller]} {
            incr cells
        }
    }
    puts "logic_cells $cells"
}

# Parasitics
# The tree's buffers are named after din[0], and read_spef misses an
# instance whose name ends in a bit index. They are renamed before the
# routed design is extracted with the flow's OpenRCX rules.
foreach inst [[ord::get_db_block] getInsts] {
    set name [$inst getName]
    if {[string match {*\]} $name]} {
        $inst rename [string map {[ _ ] _} $name]
    }
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(WORK)/$::env(CORNER).spef
read_spef $::env(WORK)/$::env(CORNER).spef
report_parasitic_annotation -report_unannotated
check_setup -verbose

if {$::env(CORNER) eq "typ"} {
    # Power at 10 MS/s. This is the library's estimate with the default
    # activity of the inputs and registers, not a simulated workload.
    create_clock -name CLKD -period 100.0 [get_ports {din[0]}]
    set_propagated_clock [all_clocks]
    report_power
    exit
}

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_checks -path_delay max -to [all_registers -async_pins]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF

session() {
    local corner=$1 lib=$2
    CORNER=$corner CORNER_LIB=$kit_lib/$lib FINAL_ODB=$final \
        SDC=$root/flow/constraint.sdc WORK=$work \
        RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
        openroad -no_init -no_splash -exit "$work/corner.tcl" \
        > "$work/$corner.log" 2>&1 || fail "openroad stopped at $corner, log in $work/$corner.log"
}

session slow sg13g2_stdcell_slow_1p08V_125C.lib
session fast sg13g2_stdcell_fast_1p32V_m40C.lib
session typ  sg13g2_stdcell_typ_1p20V_25C.lib

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'

figure() {
    local log=$1 pattern=$2 field=$3 value
    value=$(grep -E "$pattern" "$log" | tail -n 1 | awk -v f="$field" '{print $f}')
    [[ $value =~ ^$number$ ]] || fail "no figure for '$pattern' in $log"
    echo "$value"
}

violations=$(figure "$work/slow.log" '^drc_markers [0-9]+$' 2)
setup_slow=$(figure "$work/slow.log" '^worst slack max ' 4)
hold_slow=$(figure "$work/slow.log" '^worst slack min ' 4)
setup_fast=$(figure "$work/fast.log" '^worst slack max ' 4)
hold_fast=$(figure "$work/fast.log" '^worst slack min ' 4)
cells=$(figure "$work/slow.log" '^logic_cells [0-9]+$' 2)
power_w=$(figure "$work/typ.log" '^Total ' 5)
power_uw=$(awk -v w="$power_w" 'BEGIN {printf "%.3f", w * 1e6}')

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
echo "cells = $cells"
echo "logic_power_uw = $power_uw"
