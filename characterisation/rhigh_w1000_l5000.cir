* rhigh mismatch pairs, W 1 um, L 5 um (written by characterisation/make_decks.sh)
.param w_um=1 l_um=5
.option seed=2003
.include rhigh_pairs.inc
.end
