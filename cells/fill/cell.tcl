# Fillers: rails, wells and implant bands only, so rows stay continuous.
cell igdar__fill_1 -kind fill -hvl fill_1 -desc "filler, 1 site"
cell igdar__fill_2 -kind fill -hvl fill_2 -desc "filler, 2 sites"
cell igdar__fill_4 -kind fill -hvl fill_4 -desc "filler, 4 sites"
