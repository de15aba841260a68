MACRO gus_bit1r1w
  CLASS BLOCK ;
END gus_bit1r1w
