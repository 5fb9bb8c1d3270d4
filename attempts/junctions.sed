# ------------------------------------------------------------------
# junctions.sed   drain and source terminals of every attempt transistor
# ------------------------------------------------------------------
#
# The expressions of the kit's xschem symbols, 0.29 um of diffusion beyond
# each finger, with the matching contact resistance in squares; ngspice
# evaluates W and nf inside the kit's subcircuit.
/^X[^ ]* .*sky130_fd_pr__[np]fet_/{
/ ad=/!s/$/ ad='int((nf+1)\/2) * W\/nf * 0.29' as='int((nf+2)\/2) * W\/nf * 0.29' pd='2*int((nf+1)\/2) * (W\/nf + 0.29)' ps='2*int((nf+2)\/2) * (W\/nf + 0.29)' nrd='0.29 \/ W' nrs='0.29 \/ W'/
}
