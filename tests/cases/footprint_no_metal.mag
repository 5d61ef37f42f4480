magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -108 -231 108 169
<< poly >>
rect -50 -257 50 257
<< end >>
