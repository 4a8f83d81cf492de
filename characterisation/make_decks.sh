#!/bin/sh
# Writes the per-geometry characterisation decks. Run from this folder after changing a size or seed.
set -eu

nm() { echo "$1" | awk '{ printf "%d", $1 * 1000 + 0.5 }'; }

deck() {
    name=$1 title=$2 w=$3 l=$4 seed=$5 body=$6
    {
        echo "* $title, W $w um, L $l um (written by characterisation/make_decks.sh)"
        echo ".param w_um=$w l_um=$l"
        [ "$seed" = none ] || echo ".option seed=$seed"
        echo ".include $body"
        echo ".end"
    } > "$name.cir"
}

seed=1001
for side in 1 1.4 2 2.8 4 5.6; do
    deck "mos_w$(nm $side)_l$(nm $side)" "hv MOS mismatch pairs" "$side" "$side" "$seed" mos_pairs.inc
    seed=$((seed + 1))
done

seed=2001
for width in 0.5 0.7 1 1.4 2 2.8; do
    length=$(echo "$width" | awk '{ print $1 * 5 }')
    deck "rhigh_w$(nm $width)_l$(nm $length)" "rhigh mismatch pairs" "$width" "$length" "$seed" rhigh_pairs.inc
    seed=$((seed + 1))
done

seed=3001
for side in 3 4.25 6 8.5 12 17; do
    deck "cmim_w$(nm $side)_l$(nm $side)" "cap_cmim mismatch pairs" "$side" "$side" "$seed" cmim_pairs.inc
    seed=$((seed + 1))
done

for side in 1 2 4; do
    deck "noise_w$(nm $side)_l$(nm $side)" "hv MOS gate-referred noise" "$side" "$side" none mos_noise.inc
done
