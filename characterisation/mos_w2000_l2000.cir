* hv MOS mismatch pairs, W 2 um, L 2 um (written by characterisation/make_decks.sh)
.param w_um=2 l_um=2
.option seed=1003
.include mos_pairs.inc
.end
