about = "every cell of the catalogue, as the generator draws it now"
cells = "catalogue"
expect = "pass"
