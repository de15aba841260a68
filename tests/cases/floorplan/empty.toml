# no rows at all
