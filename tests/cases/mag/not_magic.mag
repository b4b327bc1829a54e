GDS is not a magic file
