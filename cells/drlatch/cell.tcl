# Dual-rail latch: one bit slice of a dual-rail register.
#   ports: DT, DF (true / false data rails), EN (enable), QT, QF (rails out)
#   EN = 1: QT = DT, QF = DF (transparent); EN = 0: QT, QF hold.
# Static and ratio-free: clocked-inverter input and feedback per rail, no keeper.
# Liberty: two latch groups (IQT from DT, IQF from DF, both enabled by EN),
# setup/hold of DT and DF to the falling edge of EN.
cell igdar__drlatch_1 -kind logic -seq latch -enable EN -latch {DT QT DF QF} -desc "Dual-rail latch: QT/QF = DT/DF while EN = 1, hold while EN = 0"
