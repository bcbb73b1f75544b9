magic
tech sky130A
magscale 1 2
timestamp 0
<< labels >>
rlabel metal1 64 198 128 262 0 DA
port 1 nsew
rlabel metal1 200 1394 264 0 GA
port 2 nsew
rlabel metal1 336 290 400 354 0 S
port 3 nsew
rlabel metal1 472 1486 536 1550 0 GB
port 4 nsew
rlabel metal1 608 382 672 446 0 DB
port 5 nsew
rlabel metal1 336 106 400 170 0 B
port 6 nsew
<< properties >>
string FIXED_BBOX 0 0 736 1656
<< end >>
