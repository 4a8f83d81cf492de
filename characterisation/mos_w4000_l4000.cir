* hv MOS mismatch pairs, W 4 um, L 4 um (written by characterisation/make_decks.sh)
.param w_um=4 l_um=4
.option seed=1005
.include mos_pairs.inc
.end
