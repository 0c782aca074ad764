VERSION 5.7 ;
MACRO broken
  CLASS CORE ;
  SIZE 0.48 BY
  PIN A
END broken
