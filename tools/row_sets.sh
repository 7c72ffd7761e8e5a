#!/usr/bin/env bash
# ============================================================================
# row_sets.sh  --  the cells built in a copy, in one row set
# ============================================================================
#
# usage: tools/row_sets.sh first|second [--logs DIR] [--cap UNITS] [--plafa FILE]
#                          [--jobs N] [--fresh] [--cells-only | --views-only] [CELL...]
#
# The copy is build/sets/SET, made from `git ls-files` where it is missing
# (--fresh removes it first, builds included), with the .venv
# and the plafa binary linked. The second set takes each cell's variant from
# tools/row_set_variant.py, which reads the row-set line of the first set's
# log in --logs, and its effort caps are raised to --cap. Views are made for
# every listed cell whose layout and LEF the copy holds.

set -euo pipefail

repo=$(git rev-parse --show-toplevel)
set_name=${1:-}
shift || true
case "$set_name" in
    first|second) ;;
    *) echo "usage: tools/row_sets.sh first|second [--logs DIR] [--cap UNITS] [--plafa FILE] [--jobs N] [--fresh] [--cells-only | --views-only] [CELL...]" >&2
       exit 2 ;;
esac

logs=$repo/build/logs
cap=600
plafa=$repo/plafa/target/release/plafa
jobs=2
fresh=0
cells_step=1
views_step=1
cells=()
while [ $# -gt 0 ]; do
    case "$1" in
        --logs)       logs=$(readlink -f "$2"); shift 2 ;;
        --cap)        cap=$2; shift 2 ;;
        --plafa)      plafa=$(readlink -f "$2"); shift 2 ;;
        --jobs)       jobs=$2; shift 2 ;;
        --fresh)      fresh=1; shift ;;
        --cells-only) views_step=0; shift ;;
        --views-only) cells_step=0; shift ;;
        -*)           echo "row_sets.sh: unknown option $1" >&2; exit 2 ;;
        *)            cells+=("$1"); shift ;;
    esac
done
[ ${#cells[@]} -gt 0 ] || cells=(CGEN_X1 MUX2_TG_X1 XOR2_TG_X1 FA_MIR_X1)
[ -x "$plafa" ] || { echo "row_sets.sh: no plafa binary at $plafa" >&2; exit 1; }
venv=$(readlink -f "$repo/.venv")
[ -x "$venv/bin/python" ] || { echo "row_sets.sh: no Python environment at $repo/.venv" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Copy of the tracked sources
# ----------------------------------------------------------------------------

copy=$repo/build/sets/$set_name
[ "$fresh" = 0 ] || rm -rf "$copy"
if [ ! -f "$copy/Makefile" ]; then
    mkdir -p "$copy"
    (cd "$repo" && git ls-files -z | tar --null -T - -cf -) | tar -xf - -C "$copy"
    ln -sfn "$venv" "$copy/.venv"
    mkdir -p "$copy/plafa/target/release" "$copy/build/logs"
    ln -sfn "$plafa" "$copy/plafa/target/release/plafa"

    # The linked binary and environment must not look older than the sources
    # just copied, or make would build them again in the copy.
    touch -r "$plafa" "$copy"/plafa/Cargo.toml "$copy"/plafa/Cargo.lock "$copy"/plafa/src/*.rs
    touch -r "$venv/installed" "$copy/solver/requirements.txt"

    if [ "$set_name" = second ]; then
        sed -i -e "/^\[cap\]/,/^\[/ s/^\([A-Za-z0-9_]\+ *= *\)[0-9.]\+/\1$cap/" \
               -e "/^\[cap\]/i # caps raised to $cap units by tools/row_sets.sh, the variants' efforts being unknown" \
               "$copy/solver/limits.toml"
    fi
fi

# ----------------------------------------------------------------------------
# Cells, one make a cell
# ----------------------------------------------------------------------------

failed=0
if [ "$cells_step" = 1 ]; then
    for cell in "${cells[@]}"; do
        rm -f "$copy/build/gds/$cell.gds" "$copy/build/lef/$cell.lef"
        if [ "$set_name" = second ] && ! "$venv/bin/python" "$repo/tools/row_set_variant.py" "$cell" \
                --cells "$repo/cells" --log "$logs/$cell.log" --template "$repo/tech/sg13g2_template.toml" \
                --out "$copy/cells"; then
            echo "$set_name $cell: no variant written"
            failed=1
            continue
        fi
        status=0
        make -C "$copy" cells CELLS="$cell" JOBS="$jobs" > "$copy/build/logs/$cell.make.log" 2>&1 || status=$?
        if [ -f "$copy/build/gds/$cell.gds" ] && [ -f "$copy/build/lef/$cell.lef" ]; then
            echo "$set_name $cell: built (make status $status)"
        else
            echo "$set_name $cell: not built (make status $status): $(grep -m1 '^plafa: ' "$copy/build/logs/$cell.make.log" || echo 'no plafa error line')"
        fi
    done
fi

# ----------------------------------------------------------------------------
# Views of the built cells
# ----------------------------------------------------------------------------

built=()
for cell in "${cells[@]}"; do
    if [ -f "$copy/build/gds/$cell.gds" ] && [ -f "$copy/build/lef/$cell.lef" ]; then
        built+=("$cell")
    fi
done
if [ "$views_step" = 1 ] && [ ${#built[@]} -gt 0 ]; then
    make -C "$copy" views CELLS="${built[*]}" JOBS="$jobs" > "$copy/build/logs/views.make.log" 2>&1
    echo "$set_name views: ${built[*]}"
fi
exit $failed
