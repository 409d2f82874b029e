# KLayout batch (klayout -b -r flow/gds_damage.py -rd input=.. -rd output=.. -rd top=..):
# a copy of the merged GDS with one met1 square of 0.10 um (below the 0.14 um
# minimum width, m1.1) added in the top cell, 0.5 um inside the die's lower
# left corner where nothing else is drawn. Both DRC decks must report it.
import pya
ly = pya.Layout()
ly.read(input)
top = ly.cell(top)
met1 = ly.layer(68, 20)
dbu = ly.dbu
top.shapes(met1).insert(pya.Box(int(0.5 / dbu), int(0.5 / dbu), int(0.6 / dbu), int(0.6 / dbu)))
ly.write(output)
print("IGDAR-OK damaged", output)
