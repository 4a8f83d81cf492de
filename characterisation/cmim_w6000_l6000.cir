* cap_cmim mismatch pairs, W 6 um, L 6 um (written by characterisation/make_decks.sh)
.param w_um=6 l_um=6
.option seed=3003
.include cmim_pairs.inc
.end
