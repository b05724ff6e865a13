"""klayout.db scripts that draw the project's layouts."""
