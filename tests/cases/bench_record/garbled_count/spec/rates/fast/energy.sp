* energy
