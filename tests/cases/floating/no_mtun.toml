# fg rule that leaves out the tunnelling gate
[[net]]
name = "fg"
cell = "fgcell"
terminals = ["mfg.g", "ccg.p"]
