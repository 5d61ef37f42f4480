magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -108 -231 108 169
<< metal1 >>
rect -46 201 46 247
rect -102 -231 -56 169
rect 56 -231 102 169
rect -46 -600 46 -500
<< end >>
