VERSION 5.7 ;
MACRO pa_core
  CLASS BLOCK ;
  FOREIGN pa_core ;
  ORIGIN 0.000 0.000 ;
  SIZE 560.500 BY 298.100 ;
END pa_core
END LIBRARY
