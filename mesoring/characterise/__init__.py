class CharacteriseError(SystemExit):
    def __init__(self, message):
        super().__init__(f"characterise: {message}")
