* renumbered
.include renumbered_stack.sp
vdd vdd 0 3.3
xdut in out vbs g2 g3 g4 n1 n2 n3 0 stack
rload out vdd 50
.end
