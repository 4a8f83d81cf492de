* hv MOS mismatch pairs, W 2.8 um, L 2.8 um (written by characterisation/make_decks.sh)
.param w_um=2.8 l_um=2.8
.option seed=1004
.include mos_pairs.inc
.end
