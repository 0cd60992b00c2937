* two F2 instances, as a garbled copy of the top level would hold
xfdac2 b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b v2p v2n vrefp vrefn vdd vss bunif_fdac7 scale=2.4944
xfdac2 b0 b1 b2 b3 b4 b5 b6 b0b b1b b2b b3b b4b b5b b6b v2p v2n vrefp vrefn vdd vss bunif_fdac7 scale=2.5
