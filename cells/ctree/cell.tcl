# Tree-and-latch Muller C-element after Wuu and Vrudhula (1993): NAND and NOR
# trees of 2-input gates feed a latch that holds the output until all inputs
# agree. Output NOT inverted. The latch is ratio-free (no weak keeper): its
# feedback branches are opened by the tree outputs, so nothing fights.
cell igdar__ctree4_1 -kind logic -seq c -desc "Tree-and-latch C-element, 4 inputs (Wuu-Vrudhula), Y not inverted"
