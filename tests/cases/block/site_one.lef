VERSION 5.7 ;
SITE ixtrak_15t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.55 ;
END ixtrak_15t
END LIBRARY
