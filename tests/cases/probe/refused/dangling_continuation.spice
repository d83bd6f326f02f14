* refused: continuation with no line before it
+ w=1
.subckt cell g
.ends cell
