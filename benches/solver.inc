* runs of the whole modulator stopped at random clock edges with a step of 1e-21 s, and the
* operating point failed with the default solver. klu, 1 fF on every node (cshunt) and a step
* of at most 1 ns in each deck's tran carry them through at the configuration's reltol 1e-4.
.options klu cshunt=1e-15
