# Lecture 03: Layout (Matthew Guthaus, UCSC), transcribed from its section "Sky130 Layers"
# and from the rule table of its section "(Some) Inter-Layer Rules", values in um

[layers]
"prBoundary.boundary" = "235/4"
"pwell.pin" = "122/16"
"pwell.label" = "64/59"
"nwell.drawing" = "64/20"
"nwell.pin" = "64/16"
"nwell.label" = "64/5"
"dnwell.drawing" = "64/18"
"diff.drawing" = "65/20"
"tap.drawing" = "65/44"
"psdm.drawing" = "94/20"
"nsdm.drawing" = "93/44"
"poly.drawing" = "66/20"
"poly.pin" = "66/16"
"poly.label" = "66/5"
"poly.model" = "66/83"
"hvtp.drawing" = "78/44"
"licon1.drawing" = "66/44"
"npc.drawing" = "95/20"
"li1.drawing" = "67/20"
"mcon.drawing" = "67/44"
"met1.drawing" = "68/20"
"met1.pin" = "68/5"
"met1.label" = "68/16"
"via.drawing" = "68/44"
"met2.drawing" = "69/20"
"met2.pin" = "69/16"
"met2.label" = "69/5"
"ncm.drawing" = "92/44"

[rules]
"poly.4" = 0.075
"poly.5" = 0.055
"poly.6" = 0.300
"poly.7" = 0.250
"m1.4" = 0.030
"m1.5" = 0.060
