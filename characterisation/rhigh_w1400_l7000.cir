* rhigh mismatch pairs, W 1.4 um, L 7 um (written by characterisation/make_decks.sh)
.param w_um=1.4 l_um=7
.option seed=2004
.include rhigh_pairs.inc
.end
