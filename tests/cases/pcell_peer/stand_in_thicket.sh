#!/bin/sh
# ----------------------------------------------------------------------------
# stand_in_thicket.sh : thicket stand-in for the PCell comparison tests
# ----------------------------------------------------------------------------

description=$2
out=$4
name=$(basename "$description" .toml)
gds=$out/gds/$name.gds
here=$(dirname "$0")

# mode from PCELL_PEER_THICKET, real generator in THICKET_REAL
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
        # no defect: the kit's PCell, from the views of pcell_as_thicket.py
        view=$PCELL_PEER_VIEWS/$name.gds
        if [ ! -f "$view" ]; then
            echo "stand-in thicket: no view $view (PCELL_PEER_VIEWS)" >&2
            exit 1
        fi
        mkdir -p "$out/gds" && cp "$view" "$gds" ;;
    no_cont)
        "$THICKET_REAL" build "$description" --out "$out" || exit 1
        python3 "$here/strip_layer.py" "$gds" 6/0 ;;
    *)
        echo "stand-in thicket: PCELL_PEER_THICKET must be refuses, no_gds, garbled, truncated, pcell or no_cont" >&2
        exit 2 ;;
esac
