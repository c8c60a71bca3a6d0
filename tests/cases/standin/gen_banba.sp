* stand-in: the stand-in rail_gen holds no Banba core
