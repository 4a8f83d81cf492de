* hv MOS mismatch pairs, W 1 um, L 1 um (written by characterisation/make_decks.sh)
.param w_um=1 l_um=1
.option seed=1001
.include mos_pairs.inc
.end
