VERSION 5.8 ;

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

SITE DoubleSite
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END DoubleSite

MACRO CELLA
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END CELLA

MACRO CELLB
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END CELLB

MACRO FILLA
  CLASS CORE SPACER ;
  SIZE 0.48 BY 3.78 ;
  SITE CoreSite ;
END FILLA

END LIBRARY
