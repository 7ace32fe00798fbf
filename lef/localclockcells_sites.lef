# Double-height site of the CML cells of localclockcells, written by hand: VSS on both outer rails, VDD in the middle.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE lo_site_dh
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.48 BY 7.56 ;
END lo_site_dh

END LIBRARY
