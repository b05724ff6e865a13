"""The project's own layout rule scripts."""
