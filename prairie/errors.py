class DescriptionError(ValueError):
    """A cell description that breaks a rule, naming the field and the rule."""

    def __init__(self, field, rule):
        super().__init__("%s: %s" % (field, rule))
        self.field = field
        self.rule = rule
