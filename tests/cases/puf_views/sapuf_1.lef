# sapuf_1: stand-in abstract for the builder, 17 sites of unithd
VERSION 5.7 ;
MACRO sapuf_1
  CLASS CORE ;
  FOREIGN sapuf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SITE unithd ;
END sapuf_1
END LIBRARY
