# Stacked static Muller C-elements: Y = 1 when every input is 1, 0 when every
# input is 0, else Y holds. Output NOT inverted: the series stacks drive the
# inner node YB (inverted C-element), an output inverter gives Y. A weak keeper
# (feedback inverter from Y back to YB, 0.42 um wide, L 2.0 / 3.0 um) holds YB
# while the stacks are off; each stack overpowers it at every corner (sized at
# schematic level down to sf/fs/ss, 2.7 V, -40/100 C).
cell igdar__cstk2_1 -kind logic -seq c -desc "Stacked static C-element, 2 inputs, weak keeper, Y not inverted"
cell igdar__cstk4_1 -kind logic -seq c -desc "Stacked static C-element, 4 inputs, weak keeper, Y not inverted"
