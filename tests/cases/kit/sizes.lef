# LEF reader case, made-up cells
VERSION 5.7 ;

SITE nokit_site
    CLASS PAD ;
    SIZE 1.00 BY 9.00 ;
END nokit_site

MACRO nokit_small
    CLASS PAD ;
    # SIZE 9.0 BY 9.0 ;
    SIZE 2.0 BY 3.5 ;
  PIN a
    DIRECTION INPUT ;
  END a
END nokit_small

MACRO nokit_pad
    CLASS PAD OUTPUT ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.500 BY 40.000 ;
END nokit_pad

MACRO nokit_no_height
    CLASS PAD ;
    ORIGIN 0 0 ;
    SIZE 12.5 BY ;
END nokit_no_height

MACRO nokit_letters
    CLASS PAD ;
    SIZE 12.5 BY 4O.0 ;
END nokit_letters

MACRO nokit_zero
    CLASS PAD ;
    SIZE 0.000 BY 40.000 ;
END nokit_zero

MACRO nokit_sizeless
    CLASS PAD ;
    ORIGIN 0 0 ;
END nokit_sizeless

MACRO nokit_unclosed
    CLASS PAD ;
