# fg rule without its terminals
[[net]]
name = "fg"
cell = "fgcell"
