"""The project's checks of what signoff does not judge."""
