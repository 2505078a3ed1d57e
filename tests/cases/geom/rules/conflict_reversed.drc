difftap.isolated(0.3, euclidian).output("difftap.3", "difftap.3 : min. difftap spacing : 0.3um")
difftap.space(0.27, euclidian).output("difftap.3", "difftap.3 : min. difftap spacing : 0.27um")
