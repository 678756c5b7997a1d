VERSION 5.8 ;
MACRO case_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END case_inv
END LIBRARY
