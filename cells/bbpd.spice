* bbpd: SECAL bang-bang phase-and-frequency detector (paper III.A, Fig. 3), a parent cell.
* pfd -> arbiter -> retimer. .include'd by the decks after the leaf cells, never listed as a
* cell. FB and FCLK are the same net in the loop (the divider output).
.subckt bbpd REF FB RSTB FCLK RUP RDN SGN BBUP BBDN VDD VSS
Xpfd REF FB RSTB up dn VDD VSS pfd
Xarb up dn BBUP BBDN VDD VSS arbiter
Xret up dn BBUP BBDN FCLK RUP RDN SGN VDD VSS retimer
.ends bbpd
