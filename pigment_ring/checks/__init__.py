"""The project's own checks of its drawn layouts."""
