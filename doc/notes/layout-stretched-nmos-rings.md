# Stretched NMOS rings broke the HVI spacing

With the guard rings of a substrate row stretched to one height through the generator's set_y_to_guard, each ring's HVI was drawn with a short step at its lower edge, and neighbours 0.6 um apart left notches that failed hvi.2a (0.7 um). NMOS whose rings stand apart are now centred on one height at their own ring size. Only PMOS rows, whose rings abut and must match, are stretched.
