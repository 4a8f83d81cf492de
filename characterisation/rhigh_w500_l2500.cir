* rhigh mismatch pairs, W 0.5 um, L 2.5 um (written by characterisation/make_decks.sh)
.param w_um=0.5 l_um=2.5
.option seed=2001
.include rhigh_pairs.inc
.end
