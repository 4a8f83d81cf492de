* hv MOS mismatch pairs, W 1.4 um, L 1.4 um (written by characterisation/make_decks.sh)
.param w_um=1.4 l_um=1.4
.option seed=1002
.include mos_pairs.inc
.end
