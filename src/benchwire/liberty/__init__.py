"""Liberty: read the kit's header conventions, write benchwire's own library."""
