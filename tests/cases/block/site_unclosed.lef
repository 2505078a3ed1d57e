VERSION 5.7 ;
SITE ixtrak_15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.55 ;
SITE ixtrak_15t_double
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 11.1 ;
END ixtrak_15t_double
END LIBRARY
