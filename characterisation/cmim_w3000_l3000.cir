* cap_cmim mismatch pairs, W 3 um, L 3 um (written by characterisation/make_decks.sh)
.param w_um=3 l_um=3
.option seed=3001
.include cmim_pairs.inc
.end
