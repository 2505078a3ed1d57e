# difftap.space(0.99, euclidian).output("difftap.3", "difftap.3 : min. difftap spacing : 0.99um")
difftap.space(0.27, euclidian).output("difftap.3", "difftap.3 : min. difftap spacing : 0.27um")
npc.width(0.27, euclidian).output('npc.1', 'npc.1 : min. npc width : 0.27um')
not_in_cell6_m1.enclosing(mcon, 0.03, euclidian).output("791_m1.4", "791_m1.4 : min. m1 enclosure of mcon : 0.03um")
in_cell6_m1.enclosing(mcon, 0.005, euclidian).output("m1.4a", "m1.4a : min. m1 enclosure of mcon for specific cells : 0.005um")
poly.width(0.15, euclidian).output("poly.1a", poly_width_text)
licon.space(0.17, euclidian).output("licon.2", "licon.2 : min. licon spacing : 0.17um")
licon.isolated(0.17, euclidian).output("licon.2", "licon.2 : min. licon spacing : 0.17um")
