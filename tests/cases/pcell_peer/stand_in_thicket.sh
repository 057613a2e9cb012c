#!/bin/sh
# ----------------------------------------------------------------------------
# stand_in_thicket.sh : thicket stand-in with one defect
# ----------------------------------------------------------------------------
#
# Called as thicket build DESCRIPTION --out DIR. PCELL_PEER_THICKET picks the
# defect, and THICKET_REAL is the generator that no_cont and truncated run
# first. The mode pcell has no defect and writes the kit's own PCell.

description=$2
out=$4
name=$(basename "$description" .toml)
gds=$out/gds/$name.gds

case $PCELL_PEER_THICKET in
    refuses)
        echo "thicket: $description:1: cell.name: stand-in refusal" >&2
        exit 1 ;;
    no_gds)
        mkdir -p "$out/gds" ;;
    garbled)
        mkdir -p "$out/gds"
        printf 'not a GDS stream\n' > "$gds" ;;
    truncated)
        "$THICKET_REAL" build "$description" --out "$out" || exit 1
        size=$(wc -c < "$gds")
        head -c $((size / 2)) "$gds" > "$gds.half" && mv "$gds.half" "$gds" ;;
    pcell)
        klayout -zz -r "$(dirname "$0")/pcell_as_thicket.py" -rd description="$description" -rd gds="$gds" ;;
    no_cont)
        "$THICKET_REAL" build "$description" --out "$out" || exit 1
        klayout -zz -r "$(dirname "$0")/strip_layer.py" -rd gds="$gds" -rd layer=6/0 ;;
    *)
        echo "stand-in thicket: PCELL_PEER_THICKET must be refuses, no_gds, garbled, truncated, pcell or no_cont" >&2
        exit 2 ;;
esac
