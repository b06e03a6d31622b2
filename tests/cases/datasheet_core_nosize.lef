VERSION 5.7 ;
MACRO pa_core
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
END pa_core
END LIBRARY
