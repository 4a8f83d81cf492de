* cap_cmim mismatch pairs, W 4.25 um, L 4.25 um (written by characterisation/make_decks.sh)
.param w_um=4.25 l_um=4.25
.option seed=3002
.include cmim_pairs.inc
.end
