* no cell: the deck draws its own transistor
