"""ngspice decks, model subsets and the cached batch runner."""
