in_cell6_m1.enclosing(mcon, 0.0005, euclidian).output("m1.4a", "m1.4a : min. m1 enclosure of mcon for specific cells : 0.0005um")
