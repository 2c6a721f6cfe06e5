# fg rule with a broken table
[[net]
name = "fg"
cell = "fgcell"
terminals = ["mfg.g", "mtun.g", "ccg.p"
