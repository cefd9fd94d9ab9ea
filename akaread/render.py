import jinja2

from akaread import TEMPLATES


class RenderError(RuntimeError):
    pass


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(template, **values):
    try:
        return environment().get_template(template).render(**values)
    except jinja2.UndefinedError as error:
        raise RenderError(f"{template}: {error.message}") from None
