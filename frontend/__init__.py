"""CCD front end."""
