* hv MOS gate-referred noise, W 1 um, L 1 um (written by characterisation/make_decks.sh)
.param w_um=1 l_um=1
.include mos_noise.inc
.end
