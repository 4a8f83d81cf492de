* rhigh mismatch pairs, W 0.7 um, L 3.5 um (written by characterisation/make_decks.sh)
.param w_um=0.7 l_um=3.5
.option seed=2002
.include rhigh_pairs.inc
.end
