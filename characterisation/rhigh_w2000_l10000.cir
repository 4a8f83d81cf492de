* rhigh mismatch pairs, W 2 um, L 10 um (written by characterisation/make_decks.sh)
.param w_um=2 l_um=10
.option seed=2005
.include rhigh_pairs.inc
.end
