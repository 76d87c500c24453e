netgen
