* hv MOS mismatch pairs, W 5.6 um, L 5.6 um (written by characterisation/make_decks.sh)
.param w_um=5.6 l_um=5.6
.option seed=1006
.include mos_pairs.inc
.end
