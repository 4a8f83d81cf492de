* rhigh mismatch pairs, W 2.8 um, L 14 um (written by characterisation/make_decks.sh)
.param w_um=2.8 l_um=14
.option seed=2006
.include rhigh_pairs.inc
.end
