VERSION 5.7 ;
END LIBRARY
