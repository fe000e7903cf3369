* empty
