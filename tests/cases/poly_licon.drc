# Two rules of the SKY130 periphery rules (licon.8 and licon.15) on contacts to poly, which the sign-off's DRC does
# not report: the kit's sky130A_mr.drc has neither, and its sky130A.lydrc has both in a front-end section that its
# own text switches off. Run by tests/test_layout_rules.py as
#   klayout -b -r tests/cases/poly_licon.drc -rd input=GDS -rd report=LYRDB
source($input)
report("poly contacts", $report)

poly = input(66, 20)
licon = input(66, 44)
npc = input(95, 20)
poly_licon = licon.and(poly)

poly.enclosing(poly_licon, 0.05, euclidian).output("licon.8", "licon.8 : min. poly enclosure of poly-licon : 0.05um")
npc.enclosing(poly_licon, 0.1, euclidian).output("licon.15", "licon.15 : min. npc enclosure of poly-licon : 0.1um")
poly_licon.not(npc).output("licon.15", "licon.15 : min. npc enclosure of poly-licon : 0.1um")
